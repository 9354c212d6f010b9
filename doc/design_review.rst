Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand. A second reading of the plan against the specification added the last five rows. Each row gives the failing case, its severity, the fix or the reason for none, and the run that covers it. A covering run named here is a bench in ``signoff/curb.toml`` unless it is called a make target. Later tables hold the findings met while the model, the logic's bench and flow, and the drawn schematics were built, the review of the built macro and of the plan's changes for the hard macro, and the reviews of the circuit freeze.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The first transfers after every pump_en put up to 2.4 V on the Mp and Msp oxides and about 1.9 V on Mn and Msn, and the pump node sits about 1.2 V above its VPUMP well, worst at the fast corner.
     - high
     - Soft start. Every pump clock driver runs from VDRV, which ramps from 0 to VIN in about 0.5 us after pump_en and decays slowly after it, so every swing grows with VPUMP.
     - Rows startup_lv, startup_fwd, function_lv, function_fwd, testmode_lv and testmode_fwd at every corner.
   * - A taper-4 plate driver sized for the 20 pF flying capacitor switches about 8.6 pF a half, 1.24 mW against 0.6 mW.
     - high
     - The top plate floats during each edge, so the driver sees about 0.4 pF. Its last stage is sized by its share of the transfer loop.
     - Row input_power (load.pin_mw) at tt, which includes the test logic simulated from its routed netlist.
   * - Sensing the plate at mid-swing turns a transfer switch on against an unsettled pump node, adding about 2 mV of ripple.
     - medium
     - Plate edges near 100 ps, and the NAND and NOR plate inputs switch near 0.8 and 0.2 of the rail.
     - Rows ripple and ripple_stretch at every corner.
   * - A PGOOD that never rises leaves DONE low, a PGOOD still high after the pull wraps the corrected count, and TEST near a clock edge can split pump_en and pull_en.
     - medium
     - An 8-bit count that ends the test at 255 with the pass bit low, a corrected count clamped at 0, a stuck bit, and a two-flop TEST synchroniser ahead of the pull.
     - Row logic_bench, whose Icarus bench runs these cases around the model, and tests/logic.
   * - A dead half or a pull-up that never releases leaves VOUT near VIN, which is within 2% of its own final value at once.
     - medium
     - The startup bench runs through the real release and soft start, and prints the whole run length when the final VOUT is below 1.80 VIN.
     - Row startup, and the pump fault (a pump-node load entered 100 times too large), which the row model_open_ratio catches.
   * - Input clocks lost without reset leave the pump enabled, VOUT droops below VIN under load and the transfer wells conduct.
     - medium
     - The datasheet requires RST_N low from two cycles before the clocks stop until they run again, and a low pump_en parks both halves with the clocks stopped.
     - Make target ``clockloss``, whose recorded result is in the README.
   * - VIN ramping from 0 at -40 C forward-biases the pull-up's own well below the hv threshold.
     - low
     - Two cross-coupled hv PMOS put the pull-up's n-well on the higher of VIN and VPUMP, a MIM from VIN drags the well up with the ramp, and a long hv PMOS lets it follow VPUMP when the pump starts.
     - Row function_fwd, from the VIN ramp with the load connected.
   * - The whole run with its faults was estimated at 15 to 40 minutes on 8 cores.
     - medium
     - Every deck states its simulated and CPU time, the load, skew and restart runs start pre-charged, and faults aim at the short pgood bench.
     - The whole CI time recorded in the README.
   * - Divider units of the default rhigh width give about 3.4 mV sigma at the comparator input.
     - medium
     - Units 2 um wide, so the divider's share is near 1 mV.
     - Row pgood_trip with 40 samples at every corner.
   * - A reset on a running pump turns the pull-up on while one half still transfers, so clkp lifts the Mp gate with the well pulled low and the Msp junction conducts.
     - high
     - A low pump_en parks both halves at once, whatever the clock. On TEST the logic drops pump_en a cycle before pull_en, and on reset the pull-up turns on a few nanoseconds after the halves have parked.
     - Rows restart_lv and restart_fwd with the reset at 5 ns and 15 ns into a cycle, at every corner.
   * - The skew bench started near its final output can pass on its pre-charge alone with a pump that delivers nothing.
     - medium
     - VOUT starts at 1.85 VIN, so only a working pump reaches 1.95, and the ratio is printed as 0 while VOUT still moves more than 2 mV in 200 ns.
     - Row ratio_skew.
   * - A signed count error lets a stuck SDO pass, and a signed model error lets a low model pass.
     - medium
     - The count error is an absolute value, and a missing DONE or a clear pass bit fails the run. The model error must be absolute too when the model is built.
     - Rows test_count and model_vout, whose error is printed as an absolute value.
   * - The startup bench took an unsettled end value as the final output.
     - medium
     - Benches share no results, so the final value comes from the same run and is only taken where the last 400 ns agree within 2 mV. Otherwise the bench prints the whole run length.
     - Row startup.
   * - No row held the lv devices to 1.32 V in steady operation, so a timing error putting 1.5 V on an oxide in every cycle would pass.
     - medium
     - The load and skew benches print the largest lv device voltage over their settled cycles.
     - Rows load_lv_steady and skew_lv_steady at every corner.

Review of the first cut
-----------------------

The first cut's netlists were read and its benches run again from a clean clone, with waveforms of one half in the settled load run and of the start-up at tt and slow. Held-out cases (a 20 uA load, slow process at 1.14 V and 105 C, 1.5 ns of skew, a VIN step from 1.14 to 1.26 V) all held.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Startup bench at slow with the 50 uA sink. After the release VOUT falls from 1.14 V to 0.66 V and each Mp gate stands 0.48 V above its VPUMP well, because the gate boost cannot turn the switches on until VDRV reaches about 0.6 V.
     - high
     - The soft start gives PULL_HOLD, which keeps the pull-up on from pump_en until VDRV passes about 0.55 V, so VPUMP stays at VIN until the pump can carry the load.
     - Rows startup_fwd, startup_droop, function_droop and testmode_droop at every corner.
   * - Rising pump_en takes VDRV to -0.15 V at tt and -0.19 V at slow through the kick and Miller capacitors, and the stress probes see only the pump core.
     - medium
     - A 0.9 pF capacitor from EN to VDRV returns the kick charge. The forward-bias probes cover every junction of the macro that can forward-bias, which also showed the parked gate clocks and plates below ground and the NOR series node above VDRV, each mended.
     - Rows startup_fwd, function_fwd, testmode_fwd and restart_fwd at every corner.
   * - Nothing checks the drain-to-substrate junctions near twice VIN against the kit's junction limits.
     - medium
     - The benches print the largest n+ and n-well reverse bias to the substrate, held to the 12 V junction breakdown (BVNPW, BVPNW) of the SG13G2 Process Specification, section 2.
     - Rows load_rev, startup_rev and function_rev at every corner.
   * - The load, skew, startup and restart benches start from ngspice's transient fallback, and the startup bench begins from a state that the real park never leaves.
     - medium
     - Each bench starts from a converged operating point, with 1 Tohm from every node to ground and the floating pre-charge gates set to their parked or settled values.
     - The sign-off report, which carries no fallback note.

Review of the changed start-up sequence
---------------------------------------

The changed sequence was reviewed by hand against the specification alone, with the changed cells and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Slow process at -40 C and 1.14 V with 50 uA. PULL_HOLD trips near 0.55 V of VDRV, about where the switches first conduct and below the 0.7 V at which the pump carries 50 uA, so VOUT can fall about 80 mV below VIN after the release.
     - medium
     - None. The startup bench measures at most 64 mV of droop at slow and 68 mV in the test-mode run at tt, against 100 mV. A later release was tried first: a trip near 0.78 V let the pump push its current back through the pull-up, and P rose 0.46 V above VPUMP at the release.
     - Rows startup_droop, function_droop, testmode_droop and startup_fwd at every corner, and the crossings run.
   * - PULL_HOLD runs beside the VPUMP strap, but its estimated wire load went only to ground, so a fast VPUMP step could not couple into it.
     - low
     - Half of the 20 fF estimate now couples PULL_HOLD to VPUMP.
     - Rows startup_fwd and startup_droop, whose runs include the coupling.
   * - The hold NOR has no hysteresis, so PULL_HOLD could chatter near its trip. Not shown by hand: the plate edges dip VDRV by about 14 mV, less than the ramp's rise in a half period.
     - low
     - None needed while the ramp outruns the dip.
     - Row startup_droop, which a chattering pull-up would raise.

Findings of the model, the logic flow and the drawn schematics
--------------------------------------------------------------

These findings were met while the real-number model, the logic's bench and flow, the logic's share of the input power and the drawn schematics were built. None changes the architecture.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A start-up fitted as a delayed exponential through its 10% and 90% points puts the model's PGOOD 33 ns early at tt, because the soft-start rise is S-shaped.
     - medium
     - The fit passes through the PGOOD trip and the 90% point, so the model's PGOOD time is exact at the trip.
     - The model bench, which prints the PGOOD time of the model and of the transistors at every corner.
   * - The comparator falls 25 to 40% faster than it rises, and the model has a single delay.
     - low
     - The model uses the rising delay, which the test count sees. The falling one is printed.
     - The model bench's printed figures.
   * - No realistic pump slip raises the output resistance past 3420 ohm, the value at which the specification's 1.95 open-circuit ratio falls to 1.80 at 50 uA and 1.14 V, so a fault aimed at that row would need an unrealistic slip.
     - low
     - The pump fault moves the open-circuit VOUT of the model instead, which has about 2% of margin.
     - Rows model_open_ratio and model_rout, and the pump fault.
   * - PGOOD has no clock, and a 0 ns input delay with the setup uncertainty counted for hold made the flow insert 59 hold buffers at the PGOOD synchroniser.
     - low
     - A hold-only false path from PGOOD, which enters a two-flop synchroniser, and 0.05 ns of hold uncertainty and margin.
     - Rows logic_setup_slack and logic_hold_slack.
   * - The routed logic's 1,554 transistors in the load deck made the load bench 16 times slower, past signoff's 30-minute limit for one run.
     - medium
     - The logic runs in a deck of its own beside the analog deck, at the same corner, and the load bench adds the two powers.
     - Row input_power, and the load bench's CPU time in the README.
   * - The logic's power was taken while it counts out its pull after reset, not in the idle state that a running pump sees.
     - low
     - None. The count toggles more flops than the idle state, so the figure bounds the running share from above.
     - Row input_power.
   * - Mismatch samples draw their devices in netlist order, so a schematic that lists the same devices in another order moves the PGOOD trip by up to 3 mV at 3 sigma.
     - low
     - The drawn schematics keep the devices in the order of the generated ones, and the schematic test fails on a change of order.
     - ``make test`` (tests/schematics) and row pgood_trip.

Review of the built macro and of the changed plan
-------------------------------------------------

The built macro was read again as a designer would, with waveforms, an ammeter copy of the pump and the model's fit, and the plan's changes for the hard macro were read against the specification. These rows hold the findings that the circuit freeze answers. The others (the star ground, the flying capacitors' dummies, the substrate rings, the model's points, the supply rejection, the lv measurement's known answers, the capacitive load, the LEF and the CI time of the whole macro) belong to the drawing of the macro.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The 28 flip-flops of the test logic take CLKIN1 in every cycle, also when no test runs, about 44 uW of the logic's 54 uW.
     - medium
     - The kit's clock gate (sg13g2_lgcp_1) feeds every flop of the sequencer, which idles outside a test. The synchronisers and the armed flag stay on the free clock. The logic's power is now taken in RUN, the state that holds at 50 uA.
     - Rows input_power and load_efficiency, and the logic bench with every check kept.
   * - The plate drivers draw about 2.58 pC a cycle from VDRV against 1.04 pC delivered to the load, so the efficiency at 50 uA is 37%.
     - medium
     - A lighter chain, with a 20/6 um last stage in place of 75/30 um and a taper of about 3, the smallest that keeps the droop after power-up under 100 mV. Charge sharing between the plates would save at most 11 uW and risks ratio_skew, so it is not used.
     - Row load_efficiency (at least 0.50 at tt), listed in signoff/pending while the droop after power-up needs the 20/6 um stage, and every locked row at every corner.
   * - A reset pulls VPUMP from 2.20 V to 1.64 V in 3 ns at slow, faster than the Mp gates held on Csp follow, and a junction is forward-biased by 0.30 V. The start-up forward-biases the pump node into its VPUMP well by 0.37 V at fast.
     - medium
     - The pull-up's gate falls through 79 kohm and 0.25 pF, so VPUMP falls over 50 to 80 ns, and PULL_HOLD still turns it on at once through its own device. A delay on PULL_EN's release closes the 19 ns gap before the hold. A 37 fF MIM holds each clock generator's NAND series node at the enable. The start-up's forward bias at fast comes from the rising plate edge, which lifts the pump node a whole VDRV swing before Mp opens once the drivers wake near 0.75 V of VDRV. Three changes of the soft start did not bring it under 0.3 V (design notes), so those rows stay open.
     - Row restart_fwd at 0.3 V, and rows startup_fwd_tight, function_fwd_tight and testmode_fwd_tight, listed in signoff/pending.
   * - PGOOD has no hysteresis, so a VOUT that rides the trip with ripple toggles it at the clock rate.
     - low
     - A 4.6 kohm rhigh foot under the divider, which an NMOS driven by PGOOD's inverse shorts while PGOOD is low, lowers the falling trip by about 15 mV.
     - Rows pgood_trip and pgood_hysteresis (mean less three sigma at least 10 mV, mean plus three sigma at most 25 mV), 40 samples at every corner.
   * - The pass bit says only that PGOOD rose within 100 cycles, which a part whose start-up misses 2 us can still do.
     - medium
     - The pass limit is the highest characterised count (66 cycles at slow) plus 10%, 73 cycles. The datasheet says what the bit proves and what it does not.
     - The logic bench's case with a start-up time constant six times the slow corner's, which reads pass 0, and the planted fault on the limit.
   * - A clock lost for 2 us with RST_N high lets VOUT fall to about 0.5 V, and the clocks' return restarts the pump on a full VDRV with a volt of forward bias.
     - high
     - A missing-clock detector (curb_clkdet) times each level of each input clock and joins RST_N, so five to seven missed cycles reset the logic, which parks the pump and turns the pull-up on at once. The clocks' return releases the reset, and the logic runs its whole pull and soft start.
     - The clockloss bench at 4, 8, 16 and 32 missed cycles and 2 us, at every corner, rows clockloss_fwd, clockloss_fwd_tight, clockloss_lv, clockloss_droop, clockloss_parked and clockloss_pgood.
   * - The detector would park the pump at the start of every pre-charged bench, whose clocks sit low until the first edge.
     - high
     - The shared operating-point include starts the detector's timers at 'clock present', and every pre-charged bench prints the detector's lowest output.
     - Rows load_clock_ok and skew_clock_ok, and clock_ok_v in the startup, restart and model runs.
   * - A detector that releases a fixed delay after the clocks return would restart the soft start on a half-charged VDRV.
     - high
     - The detector resets the logic, so the clocks' return always runs the full pull and soft start.
     - The clockloss bench's forward-bias rows at 8 and 16 missed cycles.
   * - At the drawn pitch the macro passes 150,000 um2 unless Cf is resized, and Cf would be drawn before the area is known.
     - medium
     - The floorplan table in the README places every outline before the freeze, at about 165,000 um2 with Cf at 60 pF. Cf was cut to 40 pF, but the droop after power-up then reached 108.9 mV at tt against 100 mV, so Cf stays at 60 pF and the area is open until the drawing.
     - The floorplan table, the testmode_droop row, and later the area row on the top cell. Listed in signoff/pending.

Reviews of the circuit freeze
-----------------------------

The hysteresis, the gentle restart and the clock-loss park each changed the architecture, so each was reviewed by a reviewer who had no part in it and was given only the specification and the change. The reviewers worked cases by hand and in their own runs of the benches and of small decks around the changed blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The hysteresis switch was noted as about 200 ohm at slow with under 1 mV of trip shift. It is 152 to 165 ohm at the corners and 194 ohm at ss, 105 C and 1.14 V, where it moves the rising trip 1.04 mV.
     - low
     - The note gives the measured range, highest when hot.
     - Row pgood_trip.
   * - With VIN and VREF ramping together, PGOOD pulses high while VIN is near 0.6 V, because the comparator starts up unbalanced. The first divider and comparator do the same.
     - low
     - None in the circuit. The logic is held in reset while VIN ramps, and the datasheet tells you to ignore PGOOD until VIN is up.
     - The function bench's power-up, whose logic is in reset during the ramp.
   * - PGOOD's return after a clock loss takes the logic's whole sequence, two synchroniser cycles, the 64-cycle pull and a cycle's gap, 1.34 us, before the soft start, so it misses 2 us (2.34, 2.67 and 2.01 us at tt, slow and fast in the sign-off run).
     - high
     - Open. A 32-cycle pull with twice the comparator's tail current brought PGOOD back in 1.97 us at slow in a development run, but raised the forward bias to 0.341 V and moves the test count, so it must first be reviewed against VDRV's drain and the restart's stress.
     - Row clockloss_pgood, listed in signoff/pending with its best figures.
   * - The clock-loss forward bias reaches 0.321 V at slow, from the gate clocks above VDRV at the restart's enable, as in the test restart.
     - medium
     - Open at 0.3 V, with the sibling rows. The 0.4 V row holds meanwhile.
     - Rows clockloss_fwd and clockloss_fwd_tight.
   * - A dropout that ends within about 1 ns of the detection time gives a runt on RST_LOGIC_N (a 0.3 to 0.5 ns pulse, or a dip to VIN/2). Real flops could then leave the logic in RUN with the pump disabled and no pull.
     - medium
     - Open. A latch or pulse stretcher in the detector that holds a fired reset for several ns, and a sequencer that leaves RUN when pump_en is low, to be added before the detector is drawn.
     - Listed in signoff/pending.
   * - A clock that stops at mid-rail, as a tristated or stopped differential source can, keeps both timers of its clock reset and is never detected.
     - low
     - Open. A Schmitt input with a weak pull-down ahead of the timers, so that a floating clock reads as stuck low.
     - Listed in signoff/pending.
   * - No row read the detector's output, and the pre-charged benches start it at 'clock present', so a detector firing with the clocks running would pass.
     - low
     - Rows on the detector's lowest output in the load and skew runs, and on its parked level in the clock-loss runs.
     - Rows load_clock_ok, skew_clock_ok and clockloss_parked.
   * - The clock-loss bench stops both clocks low, so the stress of a single clock lost, or of a stop at the high level, is not measured with the pump.
     - low
     - Open. The detector alone fires for every stop level in 118 to 144 ns (the reviewer's runs). A stop parameter in the bench is to follow.
     - Listed in signoff/pending.
   * - A reset that arrives while PULL_HOLD holds the pull-up on opens the switch for 9 to 17 ns at tt and fast, because the release delay now also delays PULL_EN's block, and VPUMP dips about 50 mV.
     - low
     - Open. A PMOS gated by PULL_EN in series in the release stack blocks the release at once. The pump is parked and VPUMP is at VIN, so only the dip is seen.
     - Listed in signoff/pending.
   * - The pull-up's delay node is kicked 0.23 to 0.26 V below ground at each fall of PULL_EN, putting about 1.52 V on its lv devices for a moment, and no lv row sees the pull-up.
     - low
     - Open. The forward-bias probes see the node, which stays under 0.3 V. lv probes on the pull-up's delay stage are to be added to the stress measurement with their known answers.
     - Listed in signoff/pending.
   * - The notes gave the pull-up's release delay as 35 to 60 ns and VPUMP's fall as 30 to 50 ns. The reviewer measured 44 to 85 ns and 51 to 80 ns.
     - low
     - The notes give the measured ranges.
     - Rows restart_fwd and startup_droop.

Review of the frozen circuit
----------------------------

The frozen circuit was read against the specification and measured on a clean clone: its sign-off run, its benches' CPU time, one bench at three time steps, and runs of cases that CI did not hold.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A clean run of CI took 63 minutes, about twice the specification's 30, because every deck capped ngspice's step at 20 ps and the pump fault reran the whole model bench at each corner. The drawn leaves would take it near the 120-minute limit.
     - high
     - Every transient steps at 200 ps, chosen from side-by-side runs of each bench at tt and its worst corner (design notes, benches). The pump fault's row reads the model's open-circuit output from a short bench of its own (model_open). The longest benches start first, and the tests and the drawn core's sign-off run beside the main sign-off. The clock-loss cases already started from the settled operating point; each still simulates the restart after the clocks return, because its rows measure it. No row, corner, sample or at-value was dropped.
     - The CI run recorded in the README, and the step table in the design notes.
   * - The clock-loss detector's stuck-high timers and the gate that joins them ran in no CI bench, because the clock-loss bench stopped both clocks low.
     - medium
     - The clkdet bench stops each clock alone and both, low, high and at mid-rail, and a planted fault ties the clearing device of CLKIN2's stuck-high timer to CLKIN1. The clock-loss bench also stops both clocks high and CLKIN2 alone low with the pump running.
     - Row clkdet_detect, which catches tests/faults/clkdet_high_timer.patch, and rows clockloss_levels_fwd, _lv, _droop and _parked.
   * - No run gave VOUT's noise, which reaches the amplifier's input through the photodiode's capacitance beside the ripple.
     - medium
     - The noise bench runs .noise of VOUT about each frozen clock phase of the settled pump at 50 uA, and the resnoise bench checks rppd and rhigh against 4kT/R first. The README derives the limits from the ripple budget and the datasheet gives the table as an estimate.
     - Rows noise_vout_1mhz, _10mhz, _100mhz and _rms, noise_inject_10mhz, _100mhz and _rms, noise_rppd_thermal and noise_rhigh_thermal.
   * - The 1 MHz noise density, lacking the pump's output resistance, was called a bound, and the guard band said to cover the crossings.
     - low
     - The datasheet drops the 1 MHz density, and both documents say what holds.
     - None, documents.
   * - The test-mode bench raised TEST while the power-up start-up still ran at tt and slow, so the production entry (TEST on a settled pump with PGOOD high) ran at fast only.
     - medium
     - The testmode bench starts from the settled operating point with the logic in RUN and PGOOD high, checks PGOOD at the TEST edge, and reads the count, pass and stuck bits. The early entry stays as the testmode_early bench, since a tester may raise TEST at any time. The 0.32 V of forward bias at slow shows in both entries, so it comes from the restart after the test pull and not from the early entry alone.
     - Rows test_count, testmode_pgood_at_test, testmode_pass, testmode_stuck, testmode_lv, testmode_fwd and testmode_droop, and the testmode_early rows.
   * - A dropout that ends within about 1 ns of the detection time gives a 0.3 to 0.5 ns runt on RST_LOGIC_N, and a clock stopped at mid-rail is never detected. A reset during the start-up hold opens the pull-up switch for 9 to 17 ns and VPUMP dips about 50 mV, and the pull-up's delay node is kicked 0.26 V below ground. Drawing the detector and the pull-up first would mean drawing them twice.
     - high
     - The detector takes each clock through a Schmitt trigger and holds a fired reset on a hold node that only a weak device refills, and the sequencer leaves RUN whenever pump_en is low or pull_en high there. The pull-up's release goes through a PMOS gated by PULL_EN, with an NMOS pair that holds the shifter's input while PULL_EN is high, and the delay stage's long devices sit behind short input devices with fixed gates. The VPUMP dip at fast (60.8 mV) comes from the park, which drops both plates by about 0.1 V while each Mp is still on, and is open.
     - Rows clkdet_detect, clkdet_pulse, clkdet_dropout4, clkdet_dropout8 and clkdet_supply, the logic bench's cases of a partial reset, and rows hold_reset_gate and hold_reset_dip (listed in signoff/pending at fast).
   * - The lv rating was measured on the pump core only. Elsewhere it was implied by the rails and the forward-bias probes, which allow 1.66 V, and the pull-up's delay node already put about 1.52 V on its lv devices.
     - medium
     - The stress measurement takes the span of each cell's nodes (the highest node less the lowest at each instant), which bounds every terminal pair of its lv devices, for both gate clock generators, both plate drivers, the soft start, the pull-up's lv stages and the detector, whose triggers are split so that no span joins two nodes that no device joins. The pump core keeps its own rows, and the cells have rows of their own at the same limits. The new probes found the detector's input triggers kicked past both rails by the clock edges (up to 1.41 V), which a short RC at each clock input and weaker trigger feedback now hold to 1.30 V. Still open are CLKP's overshoot above VDRV, which puts 1.323 V across the park NMOS at fast, the pull-up's delay_m drifting below ground while VIN ramps, and the detector's comparator outputs kicked below ground when a returning clock clears a timer.
     - Rows load_lv_cells, skew_lv_cells, startup_lv_cells, function_lv_cells, testmode_lv_cells, testmode_early_lv_cells, restart_lv_cells, clockloss_lv_cells and clockloss_levels_lv_cells, and the known-answer cases of tests/meas, with a check that each cell's spans list every node of its lv devices.

Reviews of the detector and pull-up changes
-------------------------------------------

The held detector reset with its Schmitt inputs, the detector's resistor-defined timers and the pull-up's blocked release each changed the architecture, so each was reviewed by a reviewer who had no part in it and was given only the specification and the change. The reviewers worked cases by hand and in their own runs of the benches and of small decks around the changed block.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The timers charged through an always-on PMOS, so detection followed mobility and threshold. The locked corners pair ff with 105 C and ss with -40 C, where the two cancel. At ff, -40 C and 1.26 V a 4-cycle dropout fired (76 to 83 ns), and at ss, 105 C and 1.14 V an 8-cycle dropout did not (222 to 245 ns).
     - high
     - A 920 kohm rppd sets a reference current through a PMOS diode, each timer takes a quarter of it into a 3.5 um MIM, and each timer's read PMOS, matched to the diode, trips at the voltage that the resistor sees. Detection then follows only rppd and the MIM: 114 to 146 ns over the three corners and the four crossings (clkdet bench runs recorded in the design notes).
     - Rows clkdet_detect, clkdet_dropout4 and clkdet_dropout8 at every corner. The crossings are not in CI.
   * - A partial reset that sets only pull_en leaves the sequencer in RUN with the pump running and the pull-up on.
     - low
     - RUN is left for the pull when pull_en is high there, as when pump_en is low.
     - The logic bench's case "pull_en set alone in RUN", which fails on the logic before the fix.
   * - The new exit from RUN could swallow a test request seen on the same edge, so the tester got no result.
     - low
     - The exit keeps a test request that is armed and seen on that edge.
     - The logic bench's case "pump_en cleared as TEST is seen", which fails on the logic before the fix.
   * - The open row on the clock-loss bench's stop levels was dropped, although the pump still ran only with both clocks stopped low.
     - low
     - The clock-loss bench also stops both clocks high, and CLKIN2 alone low, at 8 missed cycles, through the park and the pull's start.
     - Rows clockloss_levels_fwd, clockloss_levels_lv, clockloss_levels_lv_cells, clockloss_levels_droop and clockloss_levels_parked.
   * - The datasheet still gave the old detection window, a release within half a cycle, and no detection of a clock at mid-rail. The triggers' inner nodes, named for the stress probes, were probed by nothing.
     - low
     - The datasheet gives the new figures, and the stress measurement probes every node of the detector.
     - The datasheet's clock-loss paragraph, and rows ``*_lv_cells``.
   * - The function row on the cells' lv stress failed at every corner and was not listed: the pull-up's delay_m drifts to -2.22 V at fast while VIN ramps.
     - high
     - Listed in signoff/pending with its figures. The drift shows in the circuit before the change too, and a long PMOS alone with an open drain drifts the same way in the model. A small capacitor from delay_m to VIN is proposed, to be checked for the kick that it puts on the delay node at release.
     - Row function_lv_cells.
   * - The hold reset bench reset the pump at one time only, so its dip missed the worst case (79.9 mV at fast with the reset at 200 ns, 16.7 mV at tt at 250 ns).
     - medium
     - The bench resets at 100, 140 and 180 ns, inside the hold at every corner. Later resets in the longer holds of tt and slow are not in the bench. The dip comes from the park order and is open.
     - Row hold_reset_dip, listed in signoff/pending.
   * - A test request during the hold still opens the switch, because the logic drops pump_en a cycle before it raises pull_en, and only the soft start's 3.5 ns cover PULL_HOLD's fall (85.8 mV at fast).
     - medium
     - Open. The logic can raise pull_en on the edge that drops pump_en, as a reset does.
     - Listed in signoff/pending.
   * - The notes said that either half of the fix holds the switch alone, but M23 does all the holding and M26 and M27 lose to the NOR's pull-up. The planted fault disconnected both.
     - medium
     - The notes are corrected, and the planted fault leaves M23 alone off the enable. M26 and M27 stay until the pull-up is drawn.
     - Row hold_reset_gate, which catches tests/faults/pullup_release_block.patch at fast.
   * - The planted fault is caught at fast only, where the race that the fix removes exists.
     - low
     - None yet. A case with PULL_EN 1 to 2 ns after pump_en would open the race at every corner.
     - Row hold_reset_gate at fast.
   * - The detection row fails where the MIM is at its high corner, which the locked corners never pair with slow transistors (159 to 162 ns at ss with res and cap wcs, at -40 and 105 C), and the resistor and MIM spread together (1.42 to 1) is wider than the row's 110 to 150 ns (1.36 to 1).
     - high
     - Open. The fire boundary can be centred on about 124 ns, the geometric mean of 90 and 170 ns, and the row restated as what the RC spread allows, judged with mismatch. The 4-cycle and 8-cycle dropouts still behave at those corners.
     - Listed in signoff/pending. The crossings are not in CI.
   * - Mismatch takes up the guard band: 8 seeds at each of three corners give a sigma of 4.6 to 5.6 ns, a worst draw of 171.6 ns at ss, 105 C and cap wcs, and the detection rows have no samples.
     - high
     - Open. About four times the gate area for the mirror, timer, read and sink devices halves the sigma, and samples on the detection and dropout rows would hold it.
     - Listed in signoff/pending.
   * - When a returning clock clears a fired timer, the timer's fast fall couples through the read PMOS into its comparator output, which only a weak sink holds: 0.49 V below ground at fast, 1.75 V across the read PMOS, and the sink's drain junction forward-biased, which no forward-bias probe sees.
     - medium
     - Open. A clearing NMOS 1 um long moved detection to 153 ns at slow and the supply to 5.7 uA at fast (clkdet bench), so it is not used. A slower clear that keeps the timing, and the comparator outputs in the forward-bias probe, are still to come.
     - Row clockloss_lv_cells and its pending entry.
   * - The datasheet still gave the detector's earlier window, hold and current.
     - low
     - The datasheet gives the figures of the resistor-timed detector with its input RC.
     - The datasheet's clock-loss paragraph.

Review of the start-up refresh
------------------------------

The hv NMOS that refreshes each Mp gate in start-up changed the pump core, so it was reviewed by a reviewer who had no part in it and was given only the specification and the change. The reviewer ran the skewed start-up at tt, slow, fast and ff, 1.26 V, -40 C, the noise and hold reset benches at fast, and the core's sign-off, and found no circuit fault. The park NMOS was made weaker after the review, in answer to its last row, and that change was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - CLKIN2 skewed 1 ns in start-up leaves one half's Mp gate unrefreshed, 1.81 V on its oxide at ff, -40 C.
     - high
     - An hv NMOS from VPUMP, gated by the boosted Mn gate, refreshes each Mp gate while VPUMP is low.
     - Rows startup_skew_*.
   * - The README, datasheet and design notes still gave the core's 18 devices, a parked Mp gate at 5 mV and 0.348 V as the largest forward bias.
     - low
     - The documents give 20 devices, the park level and the skewed start-up's forward bias.
     - None, these are documents.
   * - The skewed start-up's 16 runs add about 3,700 to 4,000 s of single-thread time, which neither the deck nor the README recorded.
     - low
     - The deck and the README's time table give the bench's CPU.
     - Bench startup_skew.
   * - The skewed start-up reads 0.308 V of forward bias at slow and 0.319 V at tt, above the project's 0.3 V aim for the start-up.
     - low
     - A weaker park NMOS (hv 0.3/2 um) lets GP park near MRP's level, so it no longer rises and lifts CLKP above VDRV when PARK falls. The skewed start-up then reads 0.272 V at slow, 0.295 V at tt and 0.356 V at fast, and the start-up without skew 0.247 V at slow, where the first drawn MRP had raised it from 0.216 to 0.308 V.
     - Rows startup_fwd_tight, startup_skew_fwd and startup_skew_cold_fwd.
