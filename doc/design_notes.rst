Design notes
============

Each note records a failure met while the design was built, with its cause and the fix. Figures are from block or whole-macro runs at the corner named, on the schematic, except those that name the sign-off run, which simulates the extracted pump core and flying capacitors.

Pump path
---------

VPUMP drooped before the pump started
   With 50 uA on VOUT, VPUMP fell during the soft-start header's turn-on delay of about 130 ns, and the transfer wells were forward-biased by 0.77 V. A 1.35 pF kick capacitor from the inverted enable to the header gate removes the delay.

Soft-start ramp spread over the corners
   The ramp took 0.27 us at fast and 1.0 us at slow, because the rhigh resistors that set it move by about 25% with corner and temperature. The fast ramp forward-biased the wells by 0.45 V. The ramp and discharge resistors are rppd, which narrows the ramp to 0.37 to 0.77 us (before RG was lengthened, see below).

Forward bias on a restart depends on the parked Mp gate
   If GP sits near VPUMP when the pump restarts, Mp conducts only once P is a threshold above VPUMP, so the pump node forward-biases its p+ into the VPUMP well (0.63 to 0.89 V). A weak hv keeper from GP to CLKP and a weak lv diode from VPUMP to GP park GP low. At the slow corner GP was still at 0.75 to 0.84 V after a 64-cycle park, which gave 0.59 V of forward bias, because the VIN-gated keeper is almost off at -40 C and GP only falls by the CLKP swing as VDRV decays. The soft start now gives a PARK signal, the NOR of its enable and VDRV, which rises about 215 ns after pump_en falls, when VPUMP is within 5 mV of VIN. PARK turns on an hv NMOS from each GP to ground, which brought GP to about 5 mV at every restart, and the slow restart dropped to 0.23 V in a development park-and-restart run. The park NMOS is now a weak hv 0.3/2 um device, which holds GP at 0.15 to 0.24 V against the start-up refresh MRP described below (development runs of the parked startup bench at slow, tt and fast).

VDRV floor of 25 mV at fast
   About 1 uA of header leakage at 105 C held VDRV at 24.6 mV across the 25 kohm discharge resistor at the end of the pull, against 20 mV. PARK also turns on a clamp from VDRV to ground once VDRV is below about 0.3 to 0.45 V, so VDRV reaches 5 mV at fast with the long clamp described below, and the discharge time constant above the clamp stays at 170 to 220 ns.

VOUT drooped below VIN after the pull-up released
   Until VDRV reaches about 0.55 V the gate boost cannot turn Mn and Mp on, so nothing replaced the charge that the 50 uA load took from Cf. In the startup bench VOUT fell from 1.14 V to 0.66 V at slow and from 1.20 V to 1.04 V at tt, and each Mp gate stood 0.48 V above its well at slow. The soft start now gives PULL_HOLD, the NOR of its inverted enable and VDRV, and the pull-up's delay stage is a NOR of PULL_EN and PULL_HOLD. The pull-up therefore turns on again a few nanoseconds after pump_en rises and stays on until VDRV passes about 0.55 V, so the release follows each corner's ramp. The largest fall of VOUT below VIN is now 52 to 68 mV in the sign-off run, almost all of it the load current across the pull-up and Rf.

Hold released too late at tt
   The first hold NOR had a strong PMOS on VDRV, so it tripped near VIN less a PMOS threshold, 0.62 V at slow but 0.78 V at tt. By then the pump was already pushing current back through the pull-up, and at the release VPUMP jumped and P rose 0.46 V above VPUMP. The two VDRV devices of the NOR are now balanced (1.5/1 PMOS, 0.5/1 NMOS), which puts the trip between the thresholds, near 0.55 V at every corner.

Hold signal merged with the shifter node
   The new pull-up input was first called HOLD. SPICE ignores case, so it became the same net as the level shifter's internal node hold, and the signal never rose above 0.16 V. It is now PULL_HOLD.

P above VPUMP in the fast ramp
   With VPUMP held at VIN until the hand-over, the fast corner's 0.37 us ramp charged Cf so quickly that the transfer current put P 0.41 V above VPUMP. The ramp resistor RG went from 115 to 145 kohm, which gives 0.39 V at fast and lengthens the slow start-up to about 1.1 us.

VDRV kicked below ground at enable
   When pump_en rose, the kick capacitor took the header gate down and the Miller capacitor took VDRV with it, to -0.15 V at tt and -0.19 V at slow. A 0.9 pF capacitor from EN to VDRV returns that charge. A copy of the enable buffered from ENB came too late and left VDRV at -0.15 V. EN leads ENB, so VDRV now rises about 0.16 V first and goes no lower than -25 mV at slow.

Gate clocks below ground when PARK rose
   The stress probes on every junction showed that the park itself forward-biased junctions outside the pump core. When PARK grounded each Mp gate, the falling gate pulled CLKP 0.52 V below ground at slow through Csp, because nothing held CLKP once VDRV had drained. The strong VDRV clamp also pulled VDRV down faster than the gate clocks could follow, 0.37 V forward. Each clock generator now has NMOS holders on CLKN and CLKP that PARK turns on, and the clamp is a long device (0.5/2 um), so the reset bench at slow shows 0.29 V.

Plates lifted above VDRV on the VIN ramp
   In the function bench the plates rose with the pump nodes through the flying caps while VIN ramped and VDRV was clamped, and forward-biased the last PMOS drain of each plate driver into VDRV by 0.60 V at slow and 0.40 V at tt. Nothing held a plate while VDRV was at ground. Each plate driver now has an NMOS holder that PARK turns on, and the power-up at slow shows 0.04 V there.

NOR series node above VDRV as the pump starts
   The probes on the VDRV wells showed the NOR's series node NORM standing 0.405 V above VDRV at tt and 0.492 V at slow just after pump_en rose, against the 0.4 V row. While VDRV is still below a PMOS threshold both PMOS of the NOR are off when CLKA rises, and the full-swing CLKA edge lifts NORM through the gate overlap of the CLKA-gated device until the p+ junction clamps it. A 37 fF MIM from NORM to ground divides that kick down, and the test-mode bench of the sign-off run shows 0.32 V at slow and 0.28 V at tt.

NAND series node below ground at enable
   In the startup bench at slow, the series node NANDM of each clock generator went 0.33 V below ground about 2 ns after pump_en rose. VDRV is still near 0 V then, so the plate stays low when CLKA falls, both NAND NMOS are off, and the falling CLKA pulls the floating NANDM down through the gate overlap of MNDN1. A 37 fF MIM from NANDM to ground, like the one on NORM, divides the kick down, and the startup bench at slow now shows 0.24 V as its largest forward bias.

P above VPUMP as the drivers wake up
   At fast, P1 stands 0.37 V above its VPUMP well about 380 ns into the soft start (fwd_p1 in the startup bench, 0.369 V in the sign-off simulation of the startup bench at fast). Below about 0.75 V of VDRV the plate drivers and gate clocks are too slow to move much charge, so VOUT and VPUMP stay near VIN while VDRV ramps. When the drivers wake up, each rising plate edge lifts P by the whole VDRV swing within 0.4 ns, before the NAND sees the plate and CLKP opens Mp, so P rises above VPUMP by the lag until its junction clamps it. The current is the catch-up of Cf through Rf, about 460 uA while VOUT rises at 7.7 V/us. Three changes to the soft start were tried in development runs of the startup bench at fast, and none reaches 0.3 V. A hold NOR with a three times stronger VDRV NMOS released the hold at 0.48 V instead of 0.64 V of VDRV but left the overshoot at 0.371 V, because the pump still cannot carry the load there, and raised the droop to 62 mV. An RG 1.5 times longer gave 0.346 V, and half the VDRV decoupling 0.356 V. The function and test-mode benches showed the same overshoot at fast (0.362 and 0.368 V), and the startup bench 0.300 V at tt. With the start-up refresh MRP and the weaker park NMOS described below, the sign-off run shows 0.256 V at fast in the startup bench, 0.279 V in the function bench and 0.253 V in the test-mode bench, so the 0.3 V rows of the start-up and the power-up hold. Why the refresh lowers this overshoot has not been traced.

Gate clocks above VDRV at a test restart (open)
   In the test-mode bench at slow, CLKN, CLKP or NORM of each half stands 0.32 V above VDRV at 3.89 us, near the pump_en edge that ends the test pull (fwd_clk1 and fwd_clk2). The startup bench, which begins from a settled park, shows 0.23 V there. The cause has not been traced yet.

Mp gate past its rating in a skewed start-up
   With CLKIN2 1 ns early or late, the soft start fell into an unbalanced state in which one half's transfers lifted VPUMP by about 0.33 V and the other half's were weak. During the strong half's pre-charge VPUMP then stood only about 0.37 V above VIN, and Msp, whose gate sits at VIN in pre-charge, had less than its threshold, so that half's Mp gate was not refreshed. It stayed about 0.44 V below VPUMP, swung down to 0.25 V in transfer and saw VPUMP's peak, 1.742 V at fast with 50 uA and CLKIN2 1 ns late and 1.814 V at ff, 1.26 V and -40 C with the divider alone, against 1.65 V (development runs of the startup bench with the extracted core). No bench had run a start-up with skewed clocks, because the skew bench starts from a pre-charged pump. Each half now has an hv NMOS, MRP, from VPUMP to GP with its gate on GN. In pre-charge GN is boosted to about VIN + VDRV, so MRP lifts GP to GN less a threshold however low VPUMP is, and in transfer it keeps GP above VIN less a threshold. Once VPUMP is up, GP and GN stay within a threshold of each other in both phases and MRP is off, so the settled pump is unchanged. It is hv because it holds VPUMP against GN, and 1 um long, because 2, 3 and 4 um left 1.54, 1.61 and 1.66 V in the skewed start-up at ff, 1.26 V, -40 C (development runs). In the sign-off run the skewed start-up now puts at most 1.37 V on the pump core's lv devices at slow, 1.36 V at tt, 1.28 V at fast and 1.35 V at ff, 1.26 V, -40 C, and the start-up without skew at most 1.28 V.

   The first drawn MRP, with the park NMOS as it was (hv 0.5/0.45 um), raised the start-up's forward bias at slow from 0.216 to 0.308 V. When PARK fell, MRP lifted GP from about 40 mV to 0.36 V within 70 ns, while VDRV was still near ground and CLKP floated, and CLKP followed it through Csp 0.31 V above VDRV (a development run of the startup bench with the extracted core). A longer and narrower park NMOS (hv 0.3/2 um instead of 0.5/0.45 um) lets MRP hold GP near its own level while parked, so GP no longer rises when PARK falls, and the startup bench of the sign-off run shows 0.212, 0.247 and 0.256 V at tt, slow and fast. The weaker park NMOS also draws only 1.6 to 2.8 uA a half from VPUMP against MRP while parked, against about 6 uA at fast with the first size.

   Four other mends were tried in development runs of the startup bench and are not used. An lv NMOS from VIN to GP, gated by VIN, met the stress but put 1.39 to 1.45 V across its own drain and source in the settled pump, because GP rises above VPUMP at each plate edge, and it gave 0.48 to 0.52 V of forward bias at slow, because the weak gate clocks of the early ramp cannot take GP below its floor (schematic core). The same NMOS gated by VDRV gave 0.40 V of forward bias at fast (schematic core). A dead time between the two halves' transfers, made in the control generator from the other half's clock, left 1.73 and 1.80 V, so the overlap of the transfers is not the cause. A VPUMP diode (MDP) 2 to 5 um long instead of 10 um, with and without the hv keeper, gave 1.27 to 1.61 V, but at the 2 and 3 um lengths that met the stress with margin a DC run of the diode alone draws 2 to 3 uA across a gate swing, which every transfer phase of the settled pump would spend and which reaches the noise bench's 2 uA bound on a gate's hold.

Plate drivers and input power
-----------------------------

Plate drivers charged themselves
   The first plate driver ended in a 75/30 um stage behind a taper of about 4 and drew 2.58 pC a cycle from VDRV, against 1.04 pC that reached the load, so the efficiency at 50 uA was 0.373 at tt in the sign-off run (design review, finding 19). Driving a 250 fF load alone, the chain spent 440 fC a cycle on its own gates and drains. The chain now tapers by 2.5 to 3 from a 1/0.42 um input stage to a 20/6 um last stage and spends about 150 fC. Its plate edges are 130 to 150 ps at tt, and VOUT/VIN at 50 uA fell from 1.949 to 1.945 at tt. The control generator still opens each switch only on a settled plate. CLKN falls 70 to 134 ps before the plate starts to rise and CLKP rises 34 to 67 ps before it starts to fall at the three corners, against 83 to 158 ps and 41 to 83 ps with the first driver, and the plate stands above 0.98 of VDRV when CLKP falls and below 0.02 of it when CLKN rises (development runs of the load bench with the extracted core).

Droop past its limit with a 5 um driver
   A last stage of 5/2 um drew 0.216 mW at tt, but the startup bench at slow showed 106.9 mV of droop against 100 mV. While VDRV is between 0.55 and 0.8 V after the hand-over, Mp is already on, so the rising plate pushes the charge of C1 straight into VPUMP and the plate PMOS current sets the pump's current. In those cycles the plate reached only 0.25 V of a 0.65 V rail. The NMOS only returns the plate and is not the limit, so the last stage carries about three times as much PMOS as NMOS.

Droop after power-up with a 9 um driver
   A 9/2.4 um last stage met the startup bench at every corner (78 mV at slow), but the test-mode bench at tt showed 103.8 mV after the power-up. After a power-up the pump nodes are not pre-charged when the gate clocks start, near 0.63 V of VDRV, so the first CLKP edge joins VPUMP to a pump node up to 0.6 V below it, and VPUMP falls about 140 mV into C1. The 75 um driver saw the same fall and recovered within 67.8 mV. The recovery at low VDRV is set by the plate PMOS, and in development runs of the test-mode bench to 2.4 us at tt the droop was 92.3 mV with a 14 um PMOS, 89.6 mV with 16 um and 80.4 mV with 20 um, which is the size now drawn. At slow the same runs showed 34 mV, and at fast 65.6 mV.

Efficiency short of its row
   Below about 8 um the drivers' own charge is small against the load that no sizing removes: the flying capacitor's bottom plate and its wire, the pump node's capacitance seen through C1, and the plate inputs of the control generator. That is about 0.29 pF a plate, or 42 uW at tt. The droop after power-up sets the last stage at 20 um, and the efficiency at 50 uA is 0.488 at tt against 0.50 (load bench with the extracted core). The three designs tried, each with the gated logic, were a 5/2 um stage (0.502 at tt, added up from development runs of the analog and logic decks, droop 106.9 mV at slow), a 9/2.4 um stage (0.503, droop 103.8 mV after power-up at tt) and the 20/6 um stage (0.488, every row met).

Clock tree spent half of what the gate saved
   With the stock clock tree the gated logic drew 24.9 uW in RUN at tt, against 44.3 uW for the ungated logic in the same state (development runs of the load bench's logic deck). The tree was built from buf_4 and balanced the free branch against the gated one with three more buffers, all of which switch in every cycle. The flow now builds the tree from buf_1 without latency balancing, and the logic draws 12.7 uW. Setup and hold slack stay at 6.30 and 0.069 ns.

Logic's share measured while it counted its pull
   The logic deck released reset at 1 ns and measured the next four cycles, in which the sequencer counts out its pull. The gated design leaves that state after 64 cycles, and simulating the pull on the routed netlist would take about 1.3 us, or half an hour of CPU. The load bench now starts every flop in RUN with .ic on its slave latch, written from the routed netlist, and fails unless pump_en, pull_en, DONE, SDO and the gated clock hold their RUN levels over the measured cycles.

Comparator and divider
----------------------

Comparator offset up to 18.6 mV
   At fast, 1.14 V and 105 C, the OTA gain was only 20 to 50, so the mismatch between the first inverter's switching point and the OTA's balance point appeared at the input. The first inverter became a PMOS gain stage sized like the mirror device, with an NMOS load sized like the bias diode, so it trips where the OTA balances.

OTA gain near 2 at the balance point
   A narrow 2/10 mirror put the mirror node at 0.40 V and left the input pair 0.14 V of drain-source voltage. An 8/4 mirror puts the node at 0.65 to 0.86 V, and the offset is now at most 0.17 mV at every corner run.

Restart pull-up
---------------

On-resistance of 695 ohm at slow
   Both well-switch PMOS are off when VPUMP is near VIN, so the switch's well floated about 0.5 V above VIN and its body effect raised the resistance. A further hv PMOS holds the well on VPUMP while the switch is on, giving 346 ohm.

Well forward-biased during the power-up ramp
   Below the hv threshold the well charged only through the switch's own drain junction, 0.37 to 0.39 V forward at slow. A 0.5 pF MIM from VIN to the well drags it up with the ramp, giving 0.12 to 0.16 V, at the cost of a slightly higher on-resistance at slow (385 ohm).

Well lagging VPUMP as the pump starts
   With the switch off, only the VIN-gated well switch joined the well to VPUMP, so the well lagged a rising VPUMP by an hv threshold, 0.425 V at tt and 0.50 V at slow in the startup bench. An hv PMOS from VPUMP to the well, gated by the shifter node that is low while the switch is off, lets the well follow VPUMP. At full width it dragged the well down when the load pulled VPUMP below VIN before the pump caught up (0.38 V at slow), so it is long (0.5/1.5 um): it follows the pump's rise but not a droop. The startup bench now shows at most 0.29 V on the pull-up well.

Shifter node above its well during the ramp
   The switch gate was coupled up through the switch's gate-drain capacitance while the shifter PMOS bodies sat on VPUMP, 0.48 V forward. The shifter PMOS bodies moved to the switched well, and the bias is now at most 0.06 V.

Turn-on delay of only 3.7 ns at slow
   The pull-up must turn on after both halves have parked. The delay NMOS length went from 4 to 8 um, giving 7.0 to 8.4 ns.

VPUMP dropped 0.56 V in 3 ns on a restart
   At slow, the switch took VPUMP from 2.22 V to 1.64 V within 3 ns of its turn-on, because only Cres sits before Rf. Each Mp gate is held on Csp and follows VPUMP only through Msp, which is almost off once VPUMP nears VIN, so it stood 0.295 V above its well (restart bench, slow and tt). The switch gate now falls through RS (79 kohm rppd) into CS (0.25 pF) and the gate itself, which makes the gate a source follower that lets VPUMP fall from 2.2 V to 1.5 V over about 50 ns. The Mp gates now stay within 0.19 V of their wells at slow. A release PMOS from VPUMP to the switch gate, driven by the shifter, and an NMOS driven by PULL_HOLD bypass RS, so the release and the start-up hold still act at once.

Gap between the pull release and the hold
   PULL_EN falls one cycle before pump_en, and the switch opened at once, while PULL_HOLD closed it again only after the soft start had seen pump_en, about 25 ns later at fast. The load discharged Cf in between, which was about 12 mV of the 64 mV droop at slow. PULL_EN now passes a delay stage whose pull-up is a long PMOS in series with the input, so its release is delayed by about 45 ns at fast and longer at slow, and PULL_HOLD has taken over before the switch would open. The turn-on delay of 7 to 8 ns is unchanged. The droop in the startup bench fell to 51.6 mV at slow and 40.8 mV at fast.

Delay node kicked below ground
   With the long PMOS of the delay stage driven by PULL_EN itself, the falling PULL_EN pulled the delay node 0.53 V below ground through the gate overlap. The long PMOS then got its gate on VSS and a short input device in series, and the node still went 0.26 V below ground at fast through the channel charge of the long delay NMOS, about 1.52 V on the stage's lv devices. The long NMOS (M9) now has its gate on VIN too and sits below a short input NMOS (M24), so both long devices have fixed gates and only the short devices switch. C1 went from 7 to 9 um square to keep both delays, because the old kicks had lengthened them. In development runs of the hold reset deck with the reset moved to 400 ns, the delay node now stays between -4 mV and VIN at fast and slow, against -0.26 V and 0.18 V above VIN before, and the delay stage's release and turn-on delays, taken to the midpoint of pull_late, are 64 and 7.7 ns at fast and 72 and 7.9 ns at slow, against 61 and 6.9 ns and 63 and 5.6 ns before.

Switch opened by a reset during the start-up hold
   A reset that drops pump_en and raises PULL_EN while PULL_HOLD holds the switch on clears PULL_HOLD at once, while the delayed enable takes the turn-on delay to follow. In between, the NOR released the shifter and the switch gate rose. In a development run of the hold reset bench at fast with that circuit (reset 140 ns after the enable), the gate reached 0.57 V and VPUMP fell 98.8 mV. A PMOS driven by PULL_EN (M23) now sits in series in the NOR's pull-up, so the release waits for PULL_EN to fall, and M26 and M27 hold late_b low while PULL_EN and late are both high. M25, driven by late, bypasses M23 once the switch has been released, so a reset on a running pump still waits the turn-on delay for both halves to park. The switch gate now stays within 1 mV of ground at the three corners, with the reset at 100, 140 and 180 ns. M23 does the holding: with M23's gate on VSS the gate rose to 0.30 V at fast and VPUMP dipped 82 mV, while with M26's gate on VSS it stayed at 1 mV (runs of the hold reset bench at fast), so M26 and M27 lose to the NOR's pull-up and no bench needs them. The planted fault leaves M23 off the enable. PULL_EN must rise within about 3 ns of PULL_HOLD's fall, which a reset gives but a test request does not, because the logic drops pump_en a cycle before it raises pull_en (design review).

Delay stage's inner node below ground during power-up (open)
   In the function bench at fast the node between the two PMOS of the delay stage (delay_m) drifts to -2.22 V while VIN ramps through 0.1 to 0.4 V, so the lv span of the pull-up reads 2.60 V at 300 ns. The previous circuit shows the same drift (a development run of the first 350 ns). With the input PMOS off and the long PMOS below threshold, the node is the floating drain of the long device, and a development deck of the long PMOS alone with its drain open drifts the same way, to -3.4 V, although every terminal around it sits at or above ground, so the drift looks like the model's charge on a floating node rather than a real current. Moving the input PMOS next to VIN held the node between 0 and 0.22 V, but the long PMOS then formed its channel at each release and pulled the delay node 0.25 V below ground (startup bench at fast), so that order is not used.

VPUMP dip at a reset during the hold (open)
   With the switch held on, VPUMP still falls 20.0, 34.4 and 60.8 mV at fast in the hold reset bench with the reset at 100, 140 and 180 ns, against 1.2 to 2.7 mV at tt and slow at the same times. A reset later in the longer holds of tt and slow dips more (16.7 mV at tt with the reset at 250 ns, in a run outside the bench). Within 4 ns of the reset both plates fall by about 0.1 V while each half's Mp is on (its gate near VDRV, VPUMP at VIN) and its Mn is being boosted on, so VPUMP and both pump nodes follow the plates down faster than the 300 ohm switch can refill them. The pull-up cannot hold this off, so the park order of the pump (each Mp off before its plate falls) is the place for a fix.

Layout of the pump core and flying capacitors
---------------------------------------------

Magic's devices failed the kit's deck
   A test cell of Magic's IHP device generators left Metal1 and Metal2 pieces under the minimum area (M1.d, M2.d) and an M1.b space in the 8-finger PMOS. The core and the capacitor arrays are drawn with IHP's KLayout PCells instead.

Metal1 area on the hv keeper
   The 0.3 um source and drain strips of Mkp left too little Metal1 under their vias (M1.d). Each strip has a Metal1 pad of its own.

TopMetal1 neck on Csn
   A 1.64 um TopMetal1 tab that only partly overlapped the top plate of Csn left a neck narrower than 1.64 um (TM1.a, TM1.b). The tab is now a block 3.55 um wide over the plate.

Test logic and co-simulation
----------------------------

Reset from time zero never reached the logic
   Icarus takes d_cosim's inputs at time zero before any process waits on them, so a RST_N held low from the start gave no edge and the outputs stayed unknown until the first clock. The wrapper ORs a 10 ps start pulse into the reset input of the logic, on the digital side only.

d_cosim time warnings
   With a 1 ps delay d_cosim reported that XSPICE time was behind its own. A delay of 10 ps removes the warning.

Hold buffers on the PGOOD synchroniser
   The first run of the stock flow inserted 59 hold buffers, with -0.444 ns of hold slack at the first PGOOD synchroniser flop. PGOOD had a 0 ns input delay although it has no clock, and the 0.25 ns setup uncertainty was applied to hold as well. PGOOD now has a hold-only false path, because it enters a two-flop synchroniser, and the hold uncertainty and margin are 0.05 ns. The flow then inserts no hold buffer.

A check that ran before its edge
   The logic bench's check at the end of the pull fired before pull_en had risen, and failed a correct design. It now waits for the rise first.

Slow start-up case counted one cycle high
   The logic bench's slow start-up first used a time constant of exactly six times the slow corner's (744 ns). The model steps in 1 ns and the clock edges fall on whole nanoseconds, so PGOOD rose exactly on a rising edge, the synchroniser took it one edge later, and the count read 80 against the 79 that the bench worked out. A time constant of 755 ns puts the rise mid-cycle.

Second test read across the first result
   In the case with TEST low for two cycles between tests, the bench's tester went on sampling SDO while DONE of the first test was still high, and the second frame came out shifted by one bit. The case now waits for DONE to fall before it reads again.

Test-mode run too short at slow after the freeze
   In the sign-off run of the frozen circuit the test restart at slow took 65.9 cycles to PGOOD, two more than before, so DONE rose at 5.22 us and the last SDO bit fell after the 5.4 us run ended, and every test-mode row at slow gave no value. The run now lasts 5.7 us, and the pass limit follows its rule, the highest count plus 10%, from 71 to 73 cycles (signoff sim of the test-mode bench at slow: count 66, error 0.12 cycles).

Real-number model
-----------------

PGOOD of the model 33 ns early
   A start-up fitted through the 10% and 90% points put the model's PGOOD 1.6 cycles ahead of the transistors' at tt, because the soft-start rise is S-shaped and not a delayed exponential. The fit now passes through the PGOOD trip and the 90% point, so the model's PGOOD time matches the transistors' to within 1 ns at every corner.

Ripple in steps of 10 uV
   The model bench first took the ripple as the difference of two printed extremes, and ngspice's echo prints six digits, so the ripple came in 10 uV steps. The deck now measures the peak-to-peak value itself.

Two comparator delays
   The comparator falls 25 to 40% faster than it rises. The model has one delay and takes the rising one, which the test count sees. The bench prints both.

Output filter
-------------

Droop after power-up with Cf at 40 pF
   The floorplan put the macro near 164,000 um2 with Cf at 60 pF, so Cf was cut to 40 pF (16 units). In the sign-off run that followed, the test-mode bench at tt showed VOUT 108.9 mV below VIN about 0.38 us after the pump enable that follows the power-up, against the 100 mV row. The first gate-clock edges after a power-up join VPUMP to pump nodes that are not yet pre-charged, and the charge that C1 takes is shared with Cres and Cf, so the dip grows as Cf shrinks (80.4 mV at 60 pF in a development run with the same plate driver). Cf is back at 60 pF, and the area has to be found elsewhere in the drawing.

Clock-loss detector
-------------------

Timers on resistors drew 7 uA
   The first detector timed each clock level with a 350 kohm rhigh resistor into a 0.5 pF MIM. It drew 7 uA from VIN, because every running half cycle charged each of the four timers by about 50 mV and the next half cycle dumped that charge. Each timer now charges through a weak transistor (a 0.15/17 um PMOS for a clock stuck low, a 0.15/51 um NMOS for a clock stuck high) into a 54 fF MIM, and the four draw about 0.8 uA together (development runs of the detector alone at the three corners).

Detection raced a four-cycle dropout
   With 0.15/14 um and 0.15/42 um timer devices the detector fired 80 to 104 ns after the clocks stopped, while a dropout of four cycles leaves a clock low for about 90 ns. At fast, such a dropout could end just as the reset fired and hand the logic a runt reset. The longer devices put detection 101 to 130 ns after the stop at every corner and for each level at which a clock can stop, clear of four cycles and of eight (170 ns).

Runt reset when a dropout ended at the detection time
   A dropout that ended within about 1 ns of the detection time gave a 0.3 to 0.5 ns runt on RST_LOGIC_N, which could reset some of the logic's flops and not others. The timer node was still crossing the NOR threshold when the returning clock cleared it. The gates' output now empties a hold node, HELD_B, through a 1/0.13 um NMOS, and only a 0.15/6 um PMOS refills its 54 fF MIM once the gates release it. A Schmitt trigger reads HELD_B, so a reset that starts lasts at least the time that HELD_B takes to climb through the trigger's hysteresis. In the clkdet bench, whose returns close in on the detection time to 5 ps, the narrowest pulse is 33.8 ns at tt, 42.9 ns at slow and 28.7 ns at fast, and a loss of 8 cycles holds the reset 71 ns past the clocks' return at tt, 71 ns at slow and 64 ns at fast. Closer to the boundary the hold's trigger is left near its threshold and resolves late, so the pulse narrows by about 1 ns for each halving of the distance (25.6 ns at 65 fs, 24.3 ns at 4 fs and 22.5 ns within 1 fs of the boundary, runs of the detector alone at fast with the return set to the femtosecond). A pulse under 10 ns would need a return within about 1e-19 s of the boundary, far inside the timer's own thermal noise of about 30 ps (0.28 mV rms on 54 fF against a slope near 10 mV/ns). The sequencer also leaves RUN for its pull whenever it finds pump_en low there, which only a reset that reached part of the flops can cause.

Clock parked at mid-rail never detected
   With a clock held between 0.45 and 0.75 V, each timer's 0.5/0.13 um clearing device stayed partly on and outran the weak charging device, so no timer ever reached its threshold. Each clock now enters through a Schmitt trigger and an inverter, which give a full-swing level for any parked input, and the timers see only those levels. The triggers first had 0.15/0.5 um stacks to limit the current of a parked clock, but each 100 ps clock edge then kicked the stacks' inner nodes to 1.73 V and -0.38 V at fast, past the lv rating and 0.47 V into their junctions (development run of the detector alone). Minimum 0.15/0.13 um devices keep those nodes within 0.09 V above VIN and 0.13 V below ground at fast, and 0.22 V and 0.26 V at slow (the same run at each corner). A clock parked at mid-rail draws up to 17 uA at tt and 30 uA at fast through its trigger (DC sweeps of the detector alone), for as long as it stays parked.

Timers moved with the clock's gate charge
   The weak timer devices' long gates switched with the clock. Behind the Schmitt inputs that charge would come from VIN through the restoring inverters, so the gates are now tied to the rails and each weak device stays on, drawing a little current while the clock clears its timer. Detection then fell to 93 to 105 ns, and with an always-on NMOS for the stuck-high timers it spread from 79 ns at slow to 117 ns at fast (development runs of the detector alone). All four timers are now the stuck-low kind, a 0.15/21 um PMOS into a 54 fF MIM, and the stuck-high pair is cleared by the inverted clock. Detection from a clock's last edge reads 113 to 140 ns over the corners, each clock alone and both, low, high and at mid-rail, against 90 ns for a four-cycle dropout and 170 ns for eight, and the detector draws 1.6 to 2.0 uA with the clocks running (clkdet bench).

Detection followed temperature
   The always-on 0.15/21 um PMOS charged its timer at a rate set by its own mobility and threshold. The locked corners pair ff with 105 C and ss with -40 C, where the two effects cancel, but in the clkdet bench with the temperature and supply set by ``signoff sim --at``, ff at -40 C and 1.26 V fired 76 to 83 ns after the last edge, so a four-cycle dropout reset the logic, and ss at 105 C and 1.14 V took 222 to 245 ns, so an eight-cycle dropout went unseen. The timers now take their current from a resistor. A 920 kohm rppd resistor loads a PMOS diode (MR, four fingers of 0.5/2 um), so that I = (VIN - Vsg)/R, and each timer PMOS is one finger of MR, which charges a 3.5 x 3.5 um MIM with I/4. A 0.5/2 um PMOS reads each timer. It matches MR, so it turns off when the timer has climbed VIN - Vsg, the voltage across the resistor, and the time to trip is close to 4RC whatever VIN, the process and the temperature. What is left is the spread of rppd (234 to 286 ohm per square, 170 ppm/K) and of the MIM (0.9 to 1.1 of typical). rhigh was not used, because its -2300 ppm/K and its 1020 to 1700 ohm corners alone would spread the delay 2.3 to 1. The resistor is 3,540 squares, 1.79 mm of 0.5 um poly, about 1,200 um2 when meandered at the minimum poly pitch of 0.68 um (an estimate from the kit's rules, not a drawing).

   The table gives the clkdet bench on the schematic (``signoff sim`` at each corner, with ``--at temp=`` and ``--at vdd=`` for the others, which keep their corner's resistor and MIM models). Detection covers each clock alone and both, stopped low, high and at mid-rail. At every case a four-cycle dropout left RST_LOGIC_N above 0.99 VIN and an eight-cycle dropout pulled it below 0.01 VIN.

   .. list-table::
      :header-rows: 1
      :widths: 34 24 20 22

      * - Process, temperature, VIN
        - Detection (ns)
        - Narrowest pulse (ns)
        - Supply, clocks running (uA)
      * - tt, 27 C, 1.20 V
        - 136.2 to 136.7
        - 32.2
        - 3.25
      * - ss, -40 C, 1.14 V (slow)
        - 143.3 to 144.1
        - 38.1
        - 2.51
      * - ff, 105 C, 1.26 V (fast)
        - 117.1 to 117.3
        - 25.9
        - 4.20
      * - ff, -40 C, 1.26 V
        - 114.1 to 114.5
        - 17.4
        - 4.00
      * - ff, -40 C, 1.14 V
        - 115.7 to 116.2
        - 21.8
        - 3.45
      * - ff, 105 C, 1.14 V
        - 118.3 to 118.7
        - 28.3
        - 3.67
      * - tt, -40 C, 1.20 V
        - 134.9 to 135.4
        - 30.0
        - 3.20
      * - ss, 105 C, 1.26 V
        - 142.8 to 143.2
        - 39.0
        - 3.13
      * - ss, 105 C, 1.14 V
        - 145.2 to 145.8
        - 44.0
        - 2.71

Trigger nodes kicked past the rails with the clocks running
   Once each group of the detector was probed, the load bench on the schematic read 1.39 to 1.41 V across the input triggers at slow and 1.38 to 1.41 V at fast, and 1.345 V across the timers at fast, against the 1.32 V settled rating. With 100 ps edges the trigger flipped only after its input stack had turned off, so the edge kicked SP1 and SP2 above VIN and SN1 and SN2 below ground through the gate overlap, and the Miller charge pushed CLK1_B and CLK2_B past both rails, which set the timers' span. Each clock now reaches its trigger through a 0.5/30 um rppd resistor and a 2.5 x 2.5 um MIM, about 0.2 ns, and the trigger's feedback devices are 0.15/1 um instead of 0.15/0.13 um, which narrows the band so that the trigger flips while its stack still conducts. The RC alone needed about 0.3 ns to bring slow under 1.32 V, and that drew 5.2 uA at fast through the triggers' crossover current, against the 5 uA row (development runs of the detector alone). In ``signoff sim`` runs of the load bench on the schematic, the detector's highest group now reads 1.252 V at slow and 1.299 V at fast (the timers, through CLK1_B and CLK2_B). The clock sources now charge the two MIMs, so the load bench's input power at fast rose from 0.2793 to 0.2808 mW and its efficiency fell from 0.4391 to 0.4367 (the same bench before and after). The clkdet bench, also run with ``signoff sim``, gives the figures below.

   .. list-table::
      :header-rows: 1
      :widths: 34 24 20 22

      * - Process, temperature, VIN
        - Detection (ns)
        - Narrowest pulse (ns)
        - Supply, clocks running (uA)
      * - tt, 27 C, 1.20 V
        - 136.0 to 136.8
        - 33.9
        - 3.23
      * - ss, -40 C, 1.14 V (slow)
        - 143.2 to 144.3
        - 39.1
        - 2.55
      * - ff, 105 C, 1.26 V (fast)
        - 116.8 to 117.8
        - 27.4
        - 4.27
      * - ff, -40 C, 1.26 V
        - 113.9 to 114.5
        - 17.7
        - 4.01
      * - ss, 105 C, 1.14 V
        - 145.0 to 146.0
        - 45.7
        - 2.70

Stacked timer comparators never fired
   The first resistor-defined detector read each pair of timers with two 0.5/2 um PMOS in series. At tt, with clock 1 stopped low and clock 2 running, the comparator output was still at 0.75 V 190 ns after the stop, and RST_LOGIC_N never fell within the 320 ns run (development run of the clkdet bench). The sink had to discharge the channel of the lower PMOS, which the running timer held on, so the output slewed at 8 mV/ns. Each timer now has its own comparator, a read PMOS over a 0.5/1 um NMOS sink at half a timer's current, and a four-input NAND gives LOST.

Timer mirrors 1 um long
   With 0.5/1 um mirror and read devices and sinks at a quarter of a timer's current, ss at 105 C and 1.14 V took up to 153.7 ns against 115.5 ns at ff, -40 C and 1.26 V (development runs of the clkdet bench), a ratio of 1.33 where the resistor and the MIM account for 1.25. Each read PMOS tripped at a quarter of MR's current density, so the timer had to climb about nkT/q ln 4 past VIN - Vsg before it tripped, and that offset grows with temperature. The short timer PMOS also gave more current early in each ramp, while its drain still sees most of VIN. The devices are now 0.5/2 um and each sink carries half a timer's current, which brought the ratio to 1.29.

Detector current at fast with 4.5 um MIMs
   With 4.5 x 4.5 um MIMs and a 685 kohm resistor, the detector drew 4.99 uA at ff, -40 C and 1.26 V against the 5 uA row (development run of the clkdet bench). The current scales with the timer capacitance, and the resistor with its inverse, so 3.5 x 3.5 um MIMs and 920 kohm keep the same detection time and bring the current to 4.2 uA at fast.

Logic outputs unknown to the operating point
   The clock-loss bench starts from a settled pump with the logic's flops set to the running state, but the operating point sees the co-simulated logic's outputs as unknown, so pump_en sat at 0.52 V. VDRV started from 70 mV, the soft start ran again with the pull-up holding VPUMP, and VOUT fell to 1.16 V before the clocks stopped. The bench now sets the logic's output nodes with .ic, as it does the floating pre-charge gates.

PGOOD late after the clocks return (open)
   After a clock loss the logic runs its reset synchroniser, its 64-cycle pull and a gap before the soft start, 1.34 us in all, so PGOOD came back 2.34 us after the clocks' return at tt and 2.67 us at slow in the sign-off run, against the 2 us row. Two changes were tried in development runs of the clock-loss bench at slow with 8 missing cycles, and neither is adopted. A 32-cycle pull gave 2.03 us. The same pull with the comparator's bias resistor halved, which doubles its tail current, gave 1.97 us. Both raised the largest forward bias from 0.321 to 0.341 V, because the pump restarts on a less drained VDRV, and both move the test count, so the shorter pull needs a review of VDRV's drain and of the restart's stress first.

Timer nodes pushed past the rails by the clock edges (open)
   Once every lv device was probed, the detector's node span read 1.77 V at tt and 1.95 V at fast in the load bench, against the 1.32 V settled rating. Each rising clock edge couples through the gate of the 0.15/51 um stuck-high NMOS into HIGH1 or HIGH2, which sit at VIN on 54 fF, and lifts them about 0.55 V above VIN (1.81 V at fast), and each falling edge pulls LOW1 or LOW2 about 0.14 V below ground through the gate of the 0.15/17 um stuck-low PMOS. The timer NMOS then holds about 1.8 V from drain to source, the gate of MB3 the same to its source, and the drain of the VIN-side reset PMOS is forward-biased about 0.55 V into its well. The redesign of the detector has to keep these nodes within the rails, for example with the timer's gate area small against its capacitor or a clamp to VIN.

Schematics
----------

Mismatch follows the order of devices
   The first drawn schematics netlisted the same devices in another order, and the PGOOD trip at tt moved from 1.885 to 1.915 V to 1.882 to 1.917 V at 3 sigma, because each mismatch sample draws its devices in netlist order. Every drawn schematic keeps its devices in the order of the generated one, and the schematic test fails on a change of order.

Benches
-------

Load bench 16 times slower with the routed logic
   With the logic's 1,554 kit transistors in the same deck as the pump, the load bench took 1,860 s of CPU at tt and ran into signoff's 30-minute limit, because device evaluation dominates. Tighter and looser tolerances and the KLU solver changed little. The logic now runs in a deck of its own, 120 ns long, beside the analog deck, and the load bench adds the two powers. The bench takes about 150 s.

Logic deck six times slower at slow
   At slow (ss, -40 C) the logic's own deck took about 900 s of CPU against 150 s at tt, for the same number of time points. The sparse factorisation took 80% of it. The deck uses the KLU solver, which gave the same figures in a sixth of the time.

Power-up from a failed operating point
   With every source at 0 V the operating point has floating gates and capacitor nodes, and the failed solution started VPUMP near -1.2 V, which showed up as 0.8 V of false forward bias. The function bench starts every node at 0 V (uic), as a real power-up does.

Ideal load below ground
   A 50 uA current sink pulled VOUT and VPUMP to -0.4 V while the supply ramped and the pump was parked, which forward-biased the wells. The benches that start from power-up use a resistor that draws 50 uA at 1.9 VIN.

Start of a pre-charged run counted as stress
   The restart bench measured 2.0 V and 0.96 V of forward bias in its first 15 ns, while the pre-charged nodes settled, and nothing during the reset itself. Its stress window starts at 200 ns.

Bridges alternating in the test-mode operating point
   With the pull-up's new well device the operating point of the whole macro failed at slow, and the logic's input bridge on PGOOD alternated with the analog solution until ngspice gave up. The test-mode bench now starts from a 200 ns supply ramp with every node at 0 V, as the function bench does, so no operating point is solved. Separate bridge thresholds (0.4 and 0.6 of the rail) were tried first and are not used: an input between them reads as unknown, Verilog counts 0 to x and x to 1 as two rising edges, and the logic ran at twice the clock rate with a 32-cycle pull.

Measurements run twice
   ngspice evaluated the deck's .meas lines after the control block's transient and again at its end, where the second pass failed the derived figures. The decks with a control block end it with quit.

A probe of a net that does not exist
   A probe of a misnamed pull-up net created a floating node, and the operating point failed. The probe uses the schematic's net name.

Function and test-mode runs too short for the slow corner
   At slow the function run ended with VOUT at 1.92 VIN but PGOOD still low, and the test-mode run ended before DONE. The comparator takes about 0.33 to 0.42 us from VOUT crossing 1.90 V to PGOOD, with VOUT ramping at 1 V/us (a development run of the divider and comparator alone at each corner), because its first stage runs on about 1.2 uA. The function run now lasts 3.8 us and the test-mode run 5.2 us.

Operating point failing in the pre-charged and parked benches
   The load, skew, startup and restart benches started from ngspice's transient fallback, and the startup bench began with P1 at 0.07 V and the Mp gates near VPUMP, a state that the real park never leaves. Two things made the matrix singular. The kit's MIM model puts a 55 mohm resistor in series with each capacitor, which swamps the leakage that alone sets a floating gate such as GN, and some nodes are reached only through off transistors (the pull-up's shifter node and the series nodes of the gate clocks). Setting those nodes with .ic or .nodeset did not help. Each of these benches now ties every node to ground through 1 Tohm (rshunt) and sets only the floating pre-charge gates, so the operating point converges and the remaining nodes are solved. Because a misnamed probe would then read 0 V instead of failing, the measurement tests also look up every probed name in the netlists.

lv stress measured on the pump core only
   The stress measurement took the twelve terminal pairs of the pump core alone, and the rest of the macro was covered only by the rails and the forward-bias probes. Each other cell with lv devices now has a probe on the span of its nodes (the highest node less the lowest at each instant, its rails and ground included), which bounds every terminal pair of its devices: both gate clock generators, both plate drivers, the soft start, the clock-loss detector and the pull-up's lv stages. The measurement tests check that each span lists exactly the nodes of its cell's lv devices in the netlists, so a node added to a cell fails until it is listed. The seven probes raised the load bench's CPU at tt from 159 s to 164 and 171 s in two runs.

Stress measurements lost in decks with a control block
   Without the save of the measured expressions (pa_00 upward), every stress measurement failed in the decks whose transient runs in a control block. The shared measurements save pa_00 to pa_39, which leaves room for a deck's own expressions.

Noise bench's gate hold at fast
   The first noise run at fast stopped because the hold on the transferring Mp gate carried 1.03 uA against a 1 uA bound. The current is the hv keeper from GP to CLKP at 105 C, which in the running pump discharges Csp by about 10 mV over a phase. The bound is now 2 uA, which moves even Csn by only about 40 mV in a phase.

Low-frequency output noise from a frozen phase
   In the noise bench at tt, VOUT's density was 2.8 uV/rtHz at 1 kHz and the integral from 1 kHz to 1 GHz 82 uV rms, almost all of it below 10 kHz. At slow in phase a, nearly all of the density at 1 kHz is the flicker noise of the hv keeper from GP1 to CLKP1, which in a frozen phase modulates Mp1's gate without limit, into a VOUT node that only the capacitors and the divider hold. In the running pump Msp resets each Mp gate every cycle, and the pump's switched-capacitor output resistance (about 500 ohm) holds VOUT at low frequency, so the integral is an upper bound. It is kept as such, and the bench also prints the integral from 1 MHz up.

Whole run twice the specification's 30 minutes
   A clean run of CI took 63 minutes, because every deck ran ``.tran 20p``, which without a TMAX caps ngspice's step at 20 ps, 1000 steps a clock period, and the pump fault reran the whole model bench at each corner. Every transient now takes its step from the parameter tran_step, 200 ps, which a run can set (``signoff sim signoff/curb.toml BENCH --at tran_step=20p``), and the model bench's open-circuit output has a short bench of its own (model_open) for the pump fault. The table below compares the two steps in ``signoff sim`` runs of each bench at tt and at its worst corner, on the circuit before the detector and pull-up changes. Each CPU figure is the wall time of one single-thread run while four to six other simulations shared the machine's eight cores, so the ratio means more than the seconds. Beside the figures shown, every other figure that the bench prints (each stress probe, each power and each measured time) agreed within 6 mV, 0.1 ns, 0.1 ohm or 0.04 uW.

   .. list-table::
      :header-rows: 1
      :widths: 16 10 48 26

      * - Bench
        - Corner
        - Figures at 20 ps, then at 200 ps
        - CPU at 20 ps, then at 200 ps
      * - load
        - tt
        - ratio 1.9452, 1.9452; ripple 0.4705, 0.4702 mV; input power 0.2444, 0.2442 mW; efficiency 0.4774, 0.4779; lv 1.193, 1.193 V; forward 0.128, 0.1275 V; reverse 2.458, 2.458 V
        - 400 s, 223 s (both decks)
      * - load
        - fast
        - ratio 1.9471, 1.9471; ripple 0.6959, 0.6957 mV; input power 0.2776, 0.2772 mW; efficiency 0.4419, 0.4424; lv 1.248, 1.248 V; forward 0.1174, 0.1173 V
        - 177 s, 58 s
      * - skew, 1 ns late
        - tt
        - ratio 1.991, 1.991; lv 1.221, 1.221 V; forward 0.126, 0.126 V
        - 150 s, 86 s
      * - skew, 1 ns early and late
        - fast
        - ratio 1.9893, 1.9893 (both); lv 1.276, 1.275 V; forward 0.1145, 0.1154 V
        - 133 s, 70 s
      * - startup
        - tt
        - settling 0.9212, 0.9209 us; lv 1.424, 1.422 V; forward 0.2541, 0.2537 V; droop 45.02, 45.02 mV
        - 374 s, 145 s
      * - startup
        - fast
        - settling 0.6357, 0.6356 us; lv 1.405, 1.405 V; forward 0.3471, 0.3471 V; droop 40.92, 40.92 mV
        - 390 s, 132 s
      * - restart, both phases
        - tt
        - lv 1.195, 1.195 V; forward 0.1653, 0.171 V
        - 189 s, 51 s
      * - restart, both phases
        - slow
        - lv 1.146, 1.147 V; forward 0.2844, 0.2844 V
        - 158 s, 54 s
      * - function
        - tt
        - ratio 1.9433, 1.9433; lv 1.322, 1.322 V; forward 0.2392, 0.2393 V; droop 23.74, 23.74 mV
        - 796 s, 220 s
      * - function
        - fast
        - ratio 1.9459, 1.9459; lv 1.385, 1.385 V; forward 0.3344, 0.3343 V; droop 21.83, 21.83 mV
        - 900 s, 477 s
      * - testmode, TEST on a settled pump
        - tt
        - count error 0.99, 1.00 cycles; PGOOD at TEST 1.200, 1.200 V; lv 1.434, 1.434 V; forward 0.2483, 0.2487 V; droop 23.74, 23.74 mV
        - 637 s, 257 s
      * - testmode, TEST on a settled pump
        - slow
        - count error 0.132, 0.132 cycles; PGOOD at TEST 1.140, 1.140 V; lv 1.359, 1.359 V; forward 0.3225, 0.3225 V; droop 27.0, 27.0 mV
        - 906 s, 459 s
      * - testmode_early
        - tt
        - count error 0.986, 0.995 cycles; lv 1.434, 1.434 V; forward 0.2481, 0.2482 V; droop 84.54, 84.54 mV
        - 961 s, 414 s
      * - testmode_early
        - slow
        - count error 0.123, 0.122 cycles; lv 1.360, 1.360 V; forward 0.3220, 0.3220 V; droop 27.0, 27.0 mV
        - 1045 s, 546 s
      * - clockloss, 8 cycles
        - tt
        - lv 1.414, 1.413 V; forward 0.2543, 0.2544 V; droop 45.02, 45.02 mV; PGOOD again 2.343, 2.343 us
        - 682 s, 321 s
      * - clockloss, 8 cycles
        - slow
        - lv 1.340, 1.339 V; forward 0.3209, 0.3209 V; droop 53.18, 53.18 mV; PGOOD again 2.671, 2.671 us
        - 543 s, 241 s
      * - model
        - tt
        - VOUT error 0.01, 0.01 mV; open ratio 1.9915, 1.9915; ROUT 1118.1, 1118.0 ohm; start delay 0.6215, 0.6211 us; TAU_START 97.4, 97.4 ns; comparator delay 290.3, 290.2 ns; TAU_PULL 114.2, 114.2 ns
        - 852 s, 453 s
      * - model
        - slow
        - VOUT error 0.02, 0.02 mV; open ratio 1.9913, 1.9913; ROUT 1248.6, 1248.5 ohm; start delay 0.8129, 0.8129 us; TAU_START 106.2, 106.2 ns; comparator delay 385.7, 385.8 ns; TAU_PULL 120.4, 120.4 ns
        - 474 s, 226 s
      * - core (curb_core.toml)
        - tt and slow
        - ratio 1.9769, 1.9769 and 1.9734, 1.9734
        - 11 s, 4 s and 15 s, 7 s

   The restart bench's forward bias at tt is the only figure that moved by more than 2 mV, and it grew (0.165 to 0.171 V, on the substrate probes of the parked drivers), so the coarser step errs on the safe side there. The pgood bench is a DC sweep and the noise, detector and pull-up hold benches chose their own steps by the same kind of comparison (100 ps, 100 ps and as their headers give).

   The next whole run, with the new detector, pull-up and lv probes, six more clock-loss cases and six new benches, took 2920 s on 8 cores, still past the 35 minutes aimed at. Its clock-loss runs took 45% of the run time (8,697 s of 19,176 s), most of it the 64-cycle pull and soft start after the clocks return, so a shorter pull after a pre-charged start is the next cut.
