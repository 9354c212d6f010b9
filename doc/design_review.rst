Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand. A second reading of the plan against the specification added the last five rows. Each row gives the failing case, its severity, the fix or the reason for none, and the run that covers it. A covering run named here is a bench in ``signoff/curb.toml`` unless it is called a make target. The last table holds the findings met while the model, the logic's bench and flow, and the drawn schematics were built.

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
