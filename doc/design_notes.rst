Design notes
============

Each note records a failure met while the first cut was designed, with its cause and the fix. Figures are from the schematic, in block or whole-macro runs at the corner named.

Pump path
---------

VPUMP drooped before the pump started
   With 50 uA on VOUT, VPUMP fell during the soft-start header's turn-on delay of about 130 ns, and the transfer wells were forward-biased by 0.77 V. A 1.35 pF kick capacitor from the inverted enable to the header gate removes the delay.

Soft-start ramp spread over the corners
   The ramp took 0.27 us at fast and 1.0 us at slow, because the rhigh resistors that set it move by about 25% with corner and temperature. The fast ramp forward-biased the wells by 0.45 V. The ramp and discharge resistors are rppd, which narrows the ramp to 0.37 to 0.77 us.

Forward bias on a restart depends on the parked Mp gate
   If GP sits near VPUMP when the pump restarts, Mp conducts only once P is a threshold above VPUMP, so the pump node forward-biases its p+ into the VPUMP well (0.63 to 0.89 V). A weak hv keeper from GP to CLKP and a weak lv diode from VPUMP to GP park GP low. At the slow corner GP was still at 0.75 to 0.84 V after a 64-cycle park, which gave 0.59 V of forward bias, because the VIN-gated keeper is almost off at -40 C and GP only falls by the CLKP swing as VDRV decays. The soft start now gives a PARK signal, the NOR of its enable and VDRV, which rises about 215 ns after pump_en falls, when VPUMP is within 5 mV of VIN. PARK turns on an hv NMOS from each GP to ground, so GP is about 5 mV at every restart, and the slow restart dropped to 0.23 V in a development park-and-restart run.

VDRV floor of 25 mV at fast
   About 1 uA of header leakage at 105 C held VDRV at 24.6 mV across the 25 kohm discharge resistor at the end of the pull, against 20 mV. PARK also turns on a clamp from VDRV to ground once VDRV is below about 0.3 to 0.45 V, so VDRV reaches 0.4 mV at fast, and the discharge time constant above the clamp stays at 170 to 220 ns.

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

Test logic and co-simulation
----------------------------

Reset from time zero never reached the logic
   Icarus takes d_cosim's inputs at time zero before any process waits on them, so a RST_N held low from the start gave no edge and the outputs stayed unknown until the first clock. The wrapper ORs a 10 ps start pulse into the reset input of the logic, on the digital side only.

d_cosim time warnings
   With a 1 ps delay d_cosim reported that XSPICE time was behind its own. A delay of 10 ps removes the warning.

Benches
-------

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

Open failures
-------------

Forward bias of the Mp gates in the slow start-up
   In the startup bench at slow each GP rises 0.478 V above VPUMP about 400 ns after pump_en, during the soft-start ramp, against the 0.4 V row (0.270 V at tt and 0.394 V at fast). Two rounds on the Mp gate keeper, the weak keeper and diode and then the PARK ground, did not move it (0.45 to 0.46 V before them). A waveform of the same deck at slow shows the cause: once the pull-up is released, the bench's 50 uA current sink takes VOUT and VPUMP from VIN (1.14 V) down to 0.71 V before the ramping pump can deliver 50 uA, while GP stays near VIN. The function and test-mode benches load VOUT with a resistor and stay at 0.28 V at slow. The fix must keep VPUMP at VIN until the pump can carry the load, for example by holding the pull-up on through the first part of the ramp, and changes the start-up sequence, so it is not made yet. The row is listed in signoff/pending with this figure.
