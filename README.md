# CURB

CURB is a low-ripple voltage doubler hard macro on IHP SG13G2. It turns the 1.14 to 1.26 V core supply (VIN) into a photodiode reverse bias near 2.3 V (VOUT), with at most 8 mV of filtered ripple at a 50 uA load. The pump core is a single-stage gate cross-coupled charge pump without blocking transistors, after "A robust high-efficiency cross-coupled charge pump circuit without blocking transistors" (Section III). Each half derives its gate clocks clkn and clkp from its own input clock and the lagging copy of its own bottom-plate clock, so no reversion current flows even when the two input clocks are skewed by 1 ns. A soft start ramps the rail of every pump clock driver and keeps the output at the supply until the pump can carry its load, an RC filter takes out the ripple, a divider and a 5-transistor OTA comparator give PGOOD, an hv PMOS pulls the output to the supply on restart, a missing-clock detector resets the logic when the input clocks stop, and a small test controller counts the clock cycles from a restart to PGOOD for the production tester.

```
           +----------+   clk1,clk2    +-----------+ VPUMP +--------+ VOUT
CLKIN1 --->| ctrlgen  |--------------->| pump core |--+--->| filter |---+---> load
CLKIN2 --->| + clkdrv |  clkn1,2       | Mn Mp Msn |  |    | Rf Cf  |   |
           | softstart|  clkp1,2       | Msp Csn   |  |    +--------+   |
           +----^-----+--------------->| Csp, C1 C2|  |                 |
                |   | pull_hold        +-----------+  |  +---------+    |
                |   |                                 +--| pullup  |    |
                |   +----------------------------------->| hv PMOS |    |
                |                      pull_en --------->|         |    |
           +----+------+                                 | + shift |    |
TEST   --->|  test     |<-- pgood --+                    +---------+    |
           |  logic    |            |   +-----+   +---------+           |
           | (SV)      |            +---| cmp |<--| divider |<----------+
DONE,SDO <-+-----^-----+   VREF ------->| 5T  |-->| rhigh   |
                 |                      +-----+   +---------+
           +-----+-----+
RST_N  --->|  clkdet   |<-- CLKIN1, CLKIN2
           +-----------+
```

## Results

Every figure below comes from a whole run of `signoff run signoff/curb.toml` on the circuit as committed (report build/signoff/curb/report.json), unless the row names another run. The run of `bash .ci/run` on a fresh clone of that tree with an empty HOME, and shared/ beside it for the lock check, gave the same figures and exited 0 in 2722 s: `signoff/curb.toml` ended `SIGNOFF OPEN` with every failure listed in `signoff/pending`, the five planted faults were caught, the tests passed, and `signoff/curb_core.toml` ended `SIGNOFF PASS`. The pump core (curb_pump_core) and the flying capacitors (curb_flycap) are drawn, and every bench simulates their extracted netlist (capacitance only). The other blocks are simulated as transistors from their xschem netlists, with estimated wire loads, so signoff prints the rows as "met on the schematic". The pgood and clkdet benches hold no extracted cell. Open rows are listed in `signoff/pending` (see Open items).

| Row | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| Filtered ripple at 50 uA | at most 8 mV | 0.47 mV | 0.53 mV | 0.70 mV | extracted core | met |
| Ripple, stretch | at most 3 mV | 0.47 mV | 0.53 mV | 0.70 mV | extracted core | met |
| VOUT/VIN at 50 uA | at least 1.80 | 1.945 | 1.937 | 1.947 | extracted core | met |
| VOUT/VIN at 50 uA, stretch | at least 1.88 | 1.945 | 1.937 | 1.947 | extracted core | met |
| VOUT/VIN, divider only, clkin2 1 ns early and late | at least 1.95 | 1.991 | 1.991 | 1.989 | extracted core | met |
| Start-up to within 2% at 50 uA, from pump_en | at most 2 us | 0.89 us | 1.13 us | 0.59 us | extracted core | met |
| PGOOD rising trip, mean and 3 sigma of 40 samples | 1.825 to 1.975 V | 1.883 to 1.914 V | 1.884 to 1.914 V | 1.883 to 1.914 V | schematic | met |
| Whole macro from power-up, VOUT/VIN with PGOOD high | at least 1.80 | 1.943 | 1.933 | 1.946 | extracted core | met |
| Test count against the restart-to-PGOOD time, TEST on a settled pump | at most 2 cycles | 0.24 | 0.70 | 0.34 | extracted core | met |
| Model VOUT at 50 uA against the transistors | at most 15 mV | 0.01 mV | 0.02 mV | 0.00 mV | model against extracted core | met |
| Model open-circuit VOUT/VIN (own row, model_open bench) | at least 1.95 | 1.992 | 1.991 | 1.989 | model | met |
| Model output resistance (own row) | at most 3420 ohm | 1118 ohm | 1249 ohm | 1068 ohm | model | met |
| Input power at 50 uA, with the test logic | at most 0.6 mW | 0.247 mW |  |  | extracted core, routed logic | met |
| Efficiency at 50 uA, with the test logic (own row) | at least 0.50 | 0.472 |  |  | extracted core, routed logic | open |
| Logic bench, failed checks and unknown outputs | 0 | 0 | | | Icarus, RTL and model | met |
| Logic setup slack, slow and fast Liberty with 5% derate | at least 0 | 6.273 ns | | | routed logic | met |
| Logic hold slack, slow and fast Liberty with 5% derate | at least 0 | 0.060 ns | | | routed logic | met |
| Logic routing violations | 0 | 0 | | | routed logic | met |

The project's own rows hold the device stress. The pump-core lv figure is the largest gate-source, gate-drain or drain-source voltage of the pump core's lv devices. The cells' lv figure is the largest span of the nodes of each group of lv devices outside the core (both gate clock generators, both plate drivers, the soft start, the pull-up's lv stages, and the detector in groups that keep each trigger's two inner nodes apart), which bounds every terminal pair there. The forward figure is the largest forward bias of any p+ to n-well or n+ to substrate junction of the macro. The reverse figure is the largest reverse bias of any n+ or n-well to the substrate, held to the 12 V junction breakdown (BVNPW and BVPNW) of the SG13G2 Process Specification, section 2, Process Control Parameters. The droop is the largest fall of VOUT below VIN while pump_en is high.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lv, pump core, settled at 50 uA | at most 1.32 V | 1.19 V | 1.13 V | 1.25 V | met |
| lv, cells, settled at 50 uA | at most 1.32 V | 1.280 V | 1.252 V | 1.322 V | open |
| lv, pump core, settled with skew | at most 1.32 V | 1.22 V | 1.17 V | 1.28 V | met |
| lv, cells, settled with skew | at most 1.32 V | 1.291 V | 1.252 V | 1.334 V | open |
| lv, pump core / cells, start-up | at most 1.65 V | 1.25 / 1.34 V | 1.28 / 1.31 V | 1.25 / 1.37 V | met |
| lv, pump core / cells, start-up with CLKIN2 1 ns early and late, at 50 uA and the divider alone | at most 1.65 V | 1.36 / 1.35 V | 1.37 / 1.32 V | 1.28 / 1.37 V | met |
| lv, pump core / cells, the same at ff, 1.26 V, -40 C (fast only) | at most 1.65 V | | | 1.35 / 1.43 V | met |
| lv, pump core / cells, from power-up | at most 1.65 V | 1.29 / 2.62 V | 1.24 / 2.41 V | 1.25 / 2.60 V | met / open |
| lv, pump core / cells, test restart from a settled pump | at most 1.65 V | 1.27 / 1.35 V | 1.26 / 1.32 V | 1.25 / 1.37 V | met |
| lv, pump core / cells, power-up and early test entry | at most 1.65 V | 1.27 / 4.51 V | 1.26 / 4.93 V | 1.25 / 4.00 V | met / open |
| lv, pump core / cells, reset of a running pump, both phases | at most 1.65 V | 1.20 / 1.33 V | 1.15 / 1.32 V | 1.25 / 1.35 V | met |
| Forward bias in start-up (0.4 V, and held to 0.3 V) | at most 0.4 V | 0.212 V | 0.247 V | 0.256 V | met |
| Forward bias in start-up with CLKIN2 1 ns early and late, at 50 uA and the divider alone | at most 0.4 V | 0.295 V | 0.272 V | 0.356 V | met |
| Forward bias, the same at ff, 1.26 V, -40 C (fast only) | at most 0.4 V | | | 0.363 V | met |
| Forward bias from power-up (0.4 V, and held to 0.3 V) | at most 0.4 V | 0.230 V | 0.222 V | 0.279 V | met |
| Forward bias, test restart from a settled pump (0.4 V, and 0.3 V open) | at most 0.4 V | 0.208 V | 0.323 V | 0.253 V | met |
| Forward bias, power-up and early test entry (0.4 V, and 0.3 V open) | at most 0.4 V | 0.236 V | 0.322 V | 0.253 V | met |
| Forward bias in a reset of a running pump, both phases | at most 0.3 V | 0.164 V | 0.284 V | 0.159 V | met |
| Droop after the release, start-up | at most 100 mV | 46.2 mV | 54.4 mV | 42.2 mV | met |
| Droop from power-up | at most 100 mV | 24.0 mV | 26.9 mV | 22.6 mV | met |
| Droop, test restart from a settled pump | at most 100 mV | 24.8 mV | 27.9 mV | 23.1 mV | met |
| Droop, power-up and early test entry | at most 100 mV | 84.6 mV | 27.9 mV | 49.2 mV | met |
| Reverse bias at 50 uA, in start-up and from power-up | at most 12 V | 2.46 V | 2.35 V | 2.56 V | met |

The test entry, the detector, the pull-up's hold, the clock loss and PGOOD's hysteresis are held by these own rows. The clock-loss rows hold at every number of missing cycles (4, 8, 16, 32 and 2 us with both clocks stopped low, and 8 with both stopped high or CLKIN2 alone stopped low), the worst of which is given.

| Row | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| PGOOD hysteresis, mean and 3 sigma of 40 samples | 10 to 25 mV | 14.2 to 16.0 mV | 14.1 to 16.3 mV | 13.8 to 15.9 mV | schematic | met |
| PGOOD at the TEST edge, settled pump | at least 1.0 V | 1.200 V | 1.140 V | 1.260 V | extracted core | met |
| Pass and stuck bits, TEST on a settled pump | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | extracted core | met |
| Test count, early test entry | at most 2 cycles | 0.24 | 0.70 | 0.33 | extracted core | met |
| Pass and stuck bits, early test entry | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | extracted core | met |
| Detector, a clock's last edge to the reset, 10 stop cases | 110 to 150 ns | 136.0 to 136.8 ns | 143.2 to 144.3 ns | 116.8 to 117.8 ns | schematic | met |
| Detector, narrowest reset with returns swept to 5 ps | at least 10 ns | 33.9 ns | 39.1 ns | 27.5 ns | schematic | met |
| Detector output over VIN, 4 and 8 missed cycles | at least 0.9, at most 0.1 | 1.00, -0.002 | 1.00, -0.006 | 1.00, -0.001 | schematic | met |
| Detector supply current, clocks running | at most 5 uA | 3.23 uA | 2.55 uA | 4.27 uA | schematic | met |
| Pull-up switch gate at a reset during the hold, at 100, 140 and 180 ns | at most 0.1 V | 0.09 mV | 0.07 mV | 0.51 mV | extracted core | met |
| VPUMP dip at a reset during the hold | at most 10 mV | 1.9 mV | 2.9 mV | 57.3 mV | extracted core | open |
| Clock loss, forward bias | at most 0.4 V | 0.215 V | 0.320 V | 0.258 V | extracted core | met |
| Clock loss, forward bias held to 0.3 V | at most 0.3 V | 0.215 V | 0.320 V | 0.258 V | extracted core | open |
| Clock loss, lv, pump core | at most 1.65 V | 1.26 V | 1.27 V | 1.25 V | extracted core | met |
| Clock loss, lv, cells | at most 1.65 V | 1.60 V | 1.45 V | 1.75 V | extracted core | open |
| Clock loss, fall of VOUT below VIN | at most 100 mV | 46.1 mV | 54.2 mV | 42.1 mV | extracted core | met |
| Clock loss, detector output while the clocks are missing | -0.1 to 0.1 V | -0.003 V | -0.008 V | -0.001 V | extracted core | met |
| Clock loss, PGOOD high again after the clocks return | at most 2 us | 2.36 us | 2.73 us | 2.02 us | extracted core | open |
| Detector output with the clocks running, load and skew runs | at least 1.0 V | 1.198 V | 1.138 V | 1.257 V | extracted core | met |

At 4 missing cycles the detector does not fire and the pump runs on. From 8 cycles on it resets the logic, and the restart is the same for every dropout. With both clocks stopped high, or CLKIN2 alone stopped low, for 8 cycles, the forward bias was at most 0.284 V, the pump core's lv at most 1.25 V and the fall below VIN at most 51.8 mV. The count in test mode read 48, 66 and 31 cycles at tt, slow and fast for both entries, and 73 is the pass limit. The efficiency at 50 uA was 0.472 at tt.

The output-noise rows (an estimate, see Output noise) are all met, in the noise bench with the extracted core. The 1 MHz density is met by the frozen phase alone, which leaves out the pump's output resistance and its noise, so it is no estimate of the running pump:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| VOUT density at 10 and 100 MHz | at most 3.8 nV/rtHz | 0.86, 0.14 | 0.80, 0.13 | 0.98, 0.18 |
| VOUT density at 1 MHz, frozen phase only | at most 3.8 nV/rtHz | 1.18 | 1.11 | 1.49 |
| VOUT, 1 kHz to 1 GHz (an upper bound) | at most 121 uV rms | 82.5 uV | 85.1 uV | 84.0 uV |
| Current through each pF at 10 and 100 MHz | at most 5600 fA/rtHz | 53.9, 85.0 | 50.2, 79.6 | 61.7, 110.7 |
| Current through each pF, 1 kHz to 1 GHz | at most 178 nA | 2.81 nA | 2.63 nA | 3.63 nA |

That run of `bash .ci/run` took 2722 s (45 minutes) on 8 cores, over the specification's 30 minutes. The tests and the sign-off of the drawn core run beside the main sign-off, and the five planted faults took 374 s at its end. The 16 runs of the skewed start-up add about 3,800 s of single-thread time. The wall time of each single-thread run of the main sign-off, with eight sharing the cores and read from the file times of its run folder, was:

| Bench | Runs | Each, mean | All |
|---|---|---|---|
| clockloss | 21 | 315 s | 6,622 s |
| startup_skew | 16 | 236 s | 3,778 s |
| testmode_early | 3 | 568 s | 1,704 s |
| testmode | 3 | 318 s | 953 s |
| skew | 6 | 136 s | 819 s |
| function | 3 | 271 s | 812 s |
| startup | 3 | 201 s | 602 s |
| model | 3 | 197 s | 591 s |
| restart | 6 | 88 s | 528 s |
| load (analog and logic decks side by side) | 3 | 123 s | 368 s |
| clkdet | 3 | 120 s | 361 s |
| hold_reset | 9 | 23 s | 208 s |
| pgood | 120 | 1 s | 152 s |
| noise | 3 | 44 s | 131 s |
| model_open | 3 | 39 s | 118 s |
| flow (eight threads) | 1 | 79 s | 79 s |

The clock-loss runs are 37% of the whole, and each spends most of its time on the 64-cycle pull and the soft start after the clocks return. A shorter pull after a pre-charged start, which the supply's edges call for anyway, is the next cut.

## Layout

The pump core and its flying capacitors are drawn by `layout/curb_core.py`, which `make layout` runs to write build/gds/curb_pump_core.gds and build/gds/curb_flycap.gds. It places IHP's KLayout PCells and draws straight wires and via stacks between them. It is written in Python because KLayout has no Tcl, and KLayout is used because Magic's IHP device generators left Metal1 and Metal2 pieces under the kit's minimum area.

| Cell | Size | Contents |
|---|---|---|
| curb_pump_core | 99.8 x 52.2 um | The two halves mirrored about the core's axis, each with its NMOS row in a p+ substrate ring, its PMOS row in an n-well ring on VPUMP, and Csn then Csp going outward |
| curb_flycap | 269.5 x 269.5 um | A 6 by 6 array of 2.5 pF cap_cmim units, the outer ring of 20 units being dummies with their plates on VSS. C1 takes the left two inner columns and C2 the right two, in a substrate ring |

Every port is labelled on metal in the top cell, and so are GN1, GN2, GP1 and GP2, which the stress measurements probe. `signoff run signoff/curb_core.toml` finds no DRC violation in the kit's deck, matches both cells in LVS (20 devices and 10 ports, and 16 devices and 5 ports), and extracts 107.8 fF of wiring in the core and 366.8 fF in the flycap. Each pump node carries about 24 fF to VSS, 0.15% of C1, and each bottom plate about 119 fF. `doc/curb_core_layout.png` shows the core and is made by `make layout-png`.

![Pump core layout](doc/curb_core_layout.png)

The project also measures two of the kit's rules with scripts of its own, which `make test` runs on both drawn cells. `rules/latchup.py` checks that every part of an N+ area outside an n-well lies within 20 um of a substrate tie (LU.b). `rules/wide_metal.py` checks the space beside wide lines: 0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside one wider than 0.39 um, both over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um. They take their layers from the kit's layer file and are written in Python for KLayout. `make test-rules` runs their 66 cases, which are small layouts typed out by `tests/cases/rules/make_cases.py`. Both scripts are stricter than the kit's deck in a few places: LU.b fails any part of an N+ area beyond 20 um where the deck fails only an area with no part in reach, and the spacing check also sees two wide lines facing each other and a notch in a wide shape. Both cells pass.

The layout fault, `tests/faults/layout_slip.patch`, leaves out the via from the Msn gates to the P strap in the layout script. LVS catches it.

## Floorplan

The macro is planned before the circuit is frozen, so that no drawn cell has to be redrawn to fit. Each outline below comes from the cell's devices at the drawn pitch (44 um for each 2.5 pF MIM unit, as in the drawn flying capacitors), with a substrate or well ring of about 4 um where the cell needs one. The pump core is drawn, and the logic's outline is the routed block of `make gates`. The other outlines are estimates until each cell is drawn.

| Cell | Contents | Outline | Area | Place |
|---|---|---|---|---|
| curb_flycap | C1 and C2, 16 units of 2.5 pF in 4 columns, one row of dummies on the far side | 184 x 228 um | 42,000 um2 | pump section, ports facing the core, centred on the core's axis |
| curb_pump_core | drawn | 99.8 x 52.2 um | 5,200 um2 | pump section, between the flying capacitors and the soft start, on the axis |
| curb_clkdrv (2) | inverter chain on VDRV, in a substrate ring | 30 x 25 um each | 1,500 um2 | either side of the core, mirrored |
| curb_ctrlgen (2) | clock gate, NOR, NAND and 5 x 5 um MIM | 25 x 20 um each | 1,000 um2 | beside each driver, mirrored |
| curb_softstart | five MIM capacitors (6,150 um2 of plate), header and rppd | 140 x 65 um | 9,100 um2 | pump section, on the axis |
| curb_clkdet | a 920 kohm rppd of 3,540 squares (about 1,200 um2 meandered), two 0.5/30 um rppd and two 2.5 um MIMs at the inputs, four 3.5 um MIM timers, a 6 um MIM hold and 57 small devices | 50 x 45 um | 2,300 um2 | beside the clock pins on the axis |
| curb_filter | Cf as 24 units of 2.5 pF (4 x 6), Cres as two 2 pF units, Rf | 184 x 312 um | 57,400 um2 | Cres and Rf at the core's side, Cf in the output section |
| curb_pullup | hv switch, shifter and well switches in their own n-well and p+ ring | 50 x 40 um | 2,000 um2 | output section, at the VPUMP end of Rf |
| curb_divider | 19 rhigh units and the foot resistor in one row, a dummy at each end | 92 x 104 um | 9,600 um2 | output section, 50 um or more from any plate driver |
| curb_cmp | 5T OTA and inverters in a substrate ring | 45 x 50 um | 2,300 um2 | beside the divider, at the logic's end |
| curb_testctl | routed test logic, 188 cells | 126.2 x 126.2 um | 15,900 um2 | logic edge, at the comparator's end |

The cells add up to 148,300 um2 as rectangles. With the rings, the straps of the star ground and the gaps between sections, about 12% more, the macro comes to about 166,000 um2, or about 408 by 408 um. That is past the 150,000 um2 at which the floorplan calls for a smaller Cf, but Cf stays at 60 pF: at 40 pF (16 units, 184 x 228 um, about 149,000 um2 for the macro) the first gate-clock edges after a power-up pulled VOUT 108.9 mV below VIN at tt, against the 100 mV droop row (design notes, output filter). The 16,000 um2 above 150,000 must come from the drawing, for example from tighter rings and gaps than the 12% assumed here, and the macro's area is an open item. Note that 166,000 um2 also passes the 160,000 um2 that the top cell will be held to.

## Crossings

`make crossings` runs the shortest bench of each block once at the crossings of the ranges (`sweeps/curb_crossings.toml`), with the drawn core extracted, and a mismatch run of the load bench with 8 samples at slow. It takes about 13 minutes on 8 cores and is not part of CI. Its last run met every row. It was made before the circuit freeze, with the first plate drivers and pull-up, no PGOOD hysteresis and no clock-loss detector, and before the load bench took in the logic's share, and it has not been rerun since. The figures below therefore describe the circuit before the freeze, and the datasheet's minimum and maximum cover the three corners only.

| Crossing | Process, VIN, temperature, resistors, capacitors | Ripple | VOUT/VIN | Start-up | Forward bias | Droop | Core alone |
|---|---|---|---|---|---|---|---|
| slow_hot | ss, 1.14 V, 105 C, wcs, bcs | 0.60 mV | 1.940 | 0.96 us | 0.262 V | 66.1 mV | 1.973 |
| fast_hot_low | ff, 1.14 V, 105 C, bcs, bcs | 0.78 mV | 1.945 | 0.65 us | 0.322 V | 54.0 mV | 1.974 |
| fast_cold_high | ff, 1.26 V, -40 C, bcs, bcs | 0.81 mV | 1.952 | 0.68 us | 0.335 V | 48.2 mV | 1.976 |
| slow_passives_fast | ss, 1.14 V, -40 C, bcs, wcs | 0.50 mV | 1.950 | 1.13 us | 0.326 V | 57.7 mV | 1.977 |
| fast_passives_slow | ff, 1.26 V, 105 C, wcs, wcs | 0.45 mV | 1.950 | 0.87 us | 0.323 V | 54.4 mV | 1.980 |

The forward bias is the larger of the start-up and restart figures. At every crossing the lv stress stayed at or below 1.25 V settled and 1.45 V in start-up and restart, the reverse bias at or below 2.61 V, and the PGOOD trip between 1.884 and 1.915 V at 3 sigma of 40 samples. In the 8 mismatch samples at slow the ripple lay between 0.625 and 0.635 mV and VOUT/VIN between 1.9410 and 1.9413.

A clock loss under reset was run by `make clockloss` (clocks stopped for 3 us with RST_N low at 50 uA, tt, extracted core, on the circuit before the freeze, not rerun since). VOUT stayed at 1.176 V or more with VIN at 1.20 V, the largest forward bias over every probed junction was 0.302 V, the largest lv stress 1.43 V and the largest reverse bias 2.46 V. The run is not part of CI.

## Set-up and use

Two commands set up a fresh machine and run the project. The first runs the whole macro from power-up, with its logic co-simulated, at the typical corner. The second builds everything and passes the tests.

```
bash .ci/setup && make tt
bash .ci/setup && make test
```

`make signoff` runs the whole sign-off of `signoff/curb.toml`, and `bash .ci/run` is what CI runs: it builds the netlists, the logic, its routed netlist and the layout, runs `make test`, and runs `signoff run` on every configuration in `signoff/`. `make curves` draws the datasheet's curves (see the datasheet, `doc/datasheet.rst`).

The project needs these tools, all of which are on the machine image: `signoff` (the sign-off command), ngspice 45 with XSPICE and its `ivlng` co-simulation library, xschem, Icarus Verilog, KLayout with its Python module, Magic and Netgen (which `signoff` runs for LVS and extraction), OpenROAD, Yosys and OpenROAD-flow-scripts at `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, GNU Make and Tcl. `.ci/setup` installs Make, rsync, Tcl, git and patch from Debian where they are missing, and stops if a design tool, the flow scripts, the klayout Python module or the kit is missing. `make curves` also needs gnuplot with its pngcairo terminal (Debian's `gnuplot-nox`), which CI does not use.

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

## Layout of the project

| Path | What it holds |
|---|---|
| `xschem/` | Leaf cells as xschem schematics with their symbols, one block a file. The two regular arrays (divider and flycap) are typed out by `make schematics` from their descriptions in `xschem/gen/` |
| `spice/` | Hand-written SPICE levels above the leaves (`curb_pump`, `curb_analog`), the co-simulation wrapper of the logic (`curb_logic`) and the wrapper of its routed gates (`curb_logic_gates`) |
| `rtl/` | The test logic and the real-number model in SystemVerilog |
| `flow/` | The stock OpenROAD flow of the test logic: settings, constraints, timing and the routed netlist's conversion to SPICE |
| `layout/` | The layout script of the pump core and flying capacitors, and the script of its picture |
| `rules/` | The project's own LU.b and wide-metal spacing scripts |
| `benches/` | ngspice decks that `signoff` runs, with their shared stimulus, reset, stress, droop, clock-loss and tester read-out measurements, the pgood bench's trip reader, the clock-loss bench with its running-state logic, the detector's bench (`clkdet/`), and the command benches `load`, `model`, `model_open`, `noise` and `logic` |
| `sweeps/` | Runs too long for CI: the clock loss and the crossings |
| `tests/` | Tests of the schematics, the logic, the flow's report readers, the model fit and the measurements, planted faults and test inputs |
| `signoff/` | The sign-off configurations, the copy of the locked limits and the list of open items |
| `doc/` | Datasheet and its curves, design review, design notes and the core layout picture |

## Schematics

Each leaf cell is an xschem schematic with its symbol. The eight cells that are not regular arrays (ctrlgen, clkdrv, softstart, pump core, filter, comparator, pull-up and clock-loss detector) are drawn with their wires, signal flow from left to right and supplies at the top and bottom, and each device carries the reason for its size. Edit them in xschem. The divider and the flycap are regular arrays, which `make schematics` types out from their descriptions in `xschem/gen/`, and `make test` fails when a committed array schematic differs from its description. `make netlist` turns the schematics into SPICE with xschem.

`tests/schematics/run.tcl` netlists every cell and compares it with its reference netlist in `tests/cases/schematics/`, which is the generated schematic that the drawn one replaced, updated with each later change of the circuit, or for the detector its netlist as first drawn: the same ports in the same order, and the same devices, models, nodes and parameters, also in the same order, because mismatch samples draw their devices in netlist order. It also checks each symbol's pin order. Every MOS carries its junction areas and perimeters, and matched devices are separate instances so that each draws its own mismatch. The estimated wire loads of the nets that are still unrouted, between the blocks and to the pins, are plain capacitors labelled as estimates. The drawn cells carry no estimates, because their extraction gives their wiring and the MIM bottom plates.

## Operation

After RST_N rises, the test logic holds the pull-up on for another 66 edges of CLKIN1 (two for the reset synchroniser and a 64-cycle pull), releases it, and raises pump_en one cycle later. While pump_en is low, the soft start holds PARK high, which grounds VDRV, the gate clocks and both plates and pulls each Mp gate down to 0.15 to 0.24 V. When pump_en rises, VDRV, the rail of every pump clock driver, ramps from 0 to VIN in 0.6 to 1.1 us, so every swing in the pump grows with VPUMP and no lv device sees more than its rating. At the same edge the soft start raises PULL_HOLD, which keeps the pull-up on through the hand-over and holds VPUMP at VIN until VDRV passes about 0.55 V. PULL_EN's release is delayed by 64 to 72 ns (fast and slow), so the switch never opens between the two. The pump can then carry the load, so VOUT stays within about 55 mV of VIN before it rises. A low pump_en parks both halves at once in pre-charge, whatever the clocks are doing, and clears PULL_HOLD at once.

While VPUMP is still low in the soft start, Msp cannot always return each Mp gate to VPUMP in pre-charge, because its gate sits at VIN then. With CLKIN2 skewed by 1 ns one half can carry most of the start-up, and the other half's pre-charge then sees VPUMP only about 0.37 V above VIN. An hv NMOS from VPUMP to each Mp gate, driven by that half's boosted Mn gate, lifts the Mp gate to the Mn gate less a threshold in pre-charge and keeps it above VIN less a threshold in transfer, so no lv device of the pump core sees more than 1.37 V in a skewed start-up. Once VPUMP is up, it is off. The park NMOS on each Mp gate is weak, so the gate parks near the level that the hv NMOS holds and does not rise when PARK falls.

When PULL_EN calls the pull-up, its gate falls through 79 kohm and 0.25 pF, so VPUMP falls to VIN over 50 to 80 ns and each Mp gate held on Csp follows it. PULL_HOLD turns the switch on at once through its own device, because the pump has only just started when it rises. A reset that comes during the hold clears PULL_HOLD at once but raises PULL_EN only after the turn-on delay of about 8 ns, so a PMOS gated by PULL_EN in series with the release, and an NMOS pair that holds the shifter's input while PULL_EN is high, keep the switch on between the two.

PGOOD rises when VOUT passes about 1.90 V and falls about 15 mV lower. The hysteresis comes from a 4.6 kohm foot under the divider, which an NMOS on PGOOD's inverse shorts while PGOOD is low, so it follows the rhigh ratio over the corners.

The missing-clock detector takes each input clock through a short RC (about 16 kohm of rppd and a 2.5 um MIM, 0.2 ns), a Schmitt trigger and an inverter, so a clock parked anywhere between the rails, mid-rail included, reads as a full-swing level, and the clock edges do not kick the trigger's inner nodes past the rails. A 920 kohm rppd sets a reference current through a PMOS diode, and each of four timers, one for each level of each clock, takes a quarter of it into a 3.5 um MIM, which every running half cycle empties. Each timer's read PMOS, matched to the diode, trips when the timer has climbed the voltage that the resistor sees, so the detection time follows only the resistor and the MIM. When either clock stays at either level for 117 to 144 ns from its last edge (six to seven cycles, in the clkdet bench at the three corners), the detector empties a hold node and pulls the logic's reset low together with RST_N. A weak PMOS refills the hold node only once the clocks run again, and a second Schmitt trigger reads it, so a fired reset lasts at least 27 ns even when the clocks return just as it fires. The logic then parks the pump and turns the pull-up on at once, without a clock. When the reset releases, the logic runs its whole pull and soft start, so the pump never restarts on a half-charged VDRV. A dropout of four cycles passes without a reset. The detector draws 2.6 to 4.3 uA, and up to 30 uA while a clock is parked at mid-rail.

The sequencer also leaves RUN by itself whenever pump_en is low there, through the same park and pull as a test, so a reset that reached only some of its flops cannot leave the pump disabled.

When the tester raises TEST, the logic drops pump_en, raises pull_en one cycle later, pulls for 64 cycles, and restarts the pump. It counts CLKIN1 cycles from the pump_en edge to the synchronised PGOOD rise, less the two cycles of the synchroniser. Outside a test the sequencer's flops take no clock edge, because the kit's clock gate holds their clock until an armed TEST request.

| Output | Meaning |
|---|---|
| DONE | High from the edge that ends the count until three cycles after TEST falls |
| SDO | Ten bits, one a CLKIN1 cycle, changing on rising edges from the edge that raises DONE: pass, stuck, then the 8-bit count MSB first. Sample each bit on the falling edge of CLKIN1, starting with the first falling edge at which DONE is high |
| pass | PGOOD was low at the end of the pull and rose within 73 cycles of pump_en, the highest characterised count (66 at slow) plus 10% |
| stuck | PGOOD was still high at the end of the pull |

A count of 255 means that PGOOD never rose, and the pass bit is then low. A part whose PGOOD is stuck high reads pass 0, stuck 1 and count 0. Hold TEST low for at least two cycles between tests. A TEST held high through reset starts no test until it falls and rises again.

## Notes on the figures

The benches simulate the extracted pump core and flying capacitors inside the schematic of the rest of the macro, with estimated wire loads on the nets between blocks. The input power includes the test logic, simulated from its routed netlist on the kit's cell models at the same corner. Every transient steps at 200 ps (the parameter tran_step), which the design notes compare with 20 ps bench by bench.

| Bench | Start | What it runs |
|---|---|---|
| load, skew | converged operating point near the settled output, both halves in pre-charge | 50 uA, or the divider alone with CLKIN2 1 ns early and late |
| startup | converged operating point of the parked pump that the pull leaves | the pull-up's release and the soft start at 50 uA |
| startup_skew | as startup | the same for 2 us with CLKIN2 1 ns early and late, at 50 uA and with the divider alone, at every corner and at ff, 1.26 V, -40 C |
| restart | converged operating point of the running pump | a reset in either half's transfer phase |
| hold_reset | converged operating point of the parked pump | PULL_EN released, pump_en raised, and a reset 100, 140 or 180 ns later, inside the soft start's hold |
| function | every node at 0 V | VIN ramped with the logic co-simulated, through reset to PGOOD |
| testmode | converged operating point near the settled output, logic in RUN, PGOOD high | TEST raised after five cycles, the test pull, the restart and the SDO frame |
| testmode_early | every node at 0 V | power-up, then TEST raised at 2.5 us, while the start-up still runs at tt and slow |
| clockloss | as testmode | 15 cycles, both clocks stopped low for 4, 8, 16 or 32 cycles or 2 us, then 3 us of restart; and both clocks stopped high, or CLKIN2 alone stopped low, for 8 cycles, then 0.5 us |
| clkdet | converged operating point of the detector alone at 'clock present' | each clock alone and both stopped low, high and at mid-rail, dropouts of 4 and 8 cycles, and returns swept across the detection time |
| noise | a 0.5 us settling run of the load bench's circuit, then one operating point a clock phase | .noise of VOUT about each frozen phase |
| pgood | DC | sweeps of the divider and comparator up and down, 40 mismatch samples |
| model, model_open | as load, startup and pgood | the model's block runs, the model in Icarus, and the open-circuit output alone |

The operating points converge with 1 Tohm from every node to ground and the floating pre-charge gates set to their parked or settled values. The load, skew and restart benches drive pump_en and pull_en through 1 kohm from the bench, and the function, testmode and clock-loss benches run the logic through ngspice's d_cosim with kit buffers on its outputs. The testmode and clock-loss benches start the logic's flops in the running state that power-up leaves (`benches/clockloss/running.sv`, a wrapper that only sets the flops). The benches without the logic hold RST_N high, start the clock-loss detector's timers at 'clock present', and print the detector's lowest output.

## Output noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the running pump is an estimate. The noise bench (`benches/noise/run.tcl`) settles the load bench's circuit at 50 uA for 0.5 us, then freezes each clock phase: the input clocks are held at their levels, and the transferring top plate, its Mp gate and the pre-charging Mn gate are held at their levels 5 ns into the phase by bench sources through 1 GH inductors, which are a short at DC and open at every noise frequency. The bench fails unless the plate's hold carries the load and divider current (1.0 to 1.1 times 50 uA), each gate hold at most 2 uA, and VOUT sits within 5 mV of the settling run. It then runs .noise of V(VOUT) from 1 kHz to 1 GHz about each phase and prints the worst phase. The resnoise bench first checks that rppd and rhigh, the only resistor models in the leaves, give 4kT/R at each corner's temperature.

The limits come from the ripple budget. The noise may take a tenth of the 8 mV peak-to-peak ripple allowance, 0.8 mV peak to peak, which leaves 7.2 mV for the ripple (at most 0.70 mV). A gaussian's peak to peak is about 6.6 sigma at 1e-3 a sample, so the integrated noise from 1 kHz to 1 GHz is held to 0.8 mV / 6.6 = 121 uV rms, and each density to that rms spread evenly over the band, 3.8 nV/rtHz. VOUT reaches the amplifier through the photodiode's capacitance, so the bench also prints the current that VOUT drives through each pF of it (i = 2 pi f C v). Its limit is what a 0.8 mV peak-to-peak sine at 100 MHz, the ripple frequency, drives through 1 pF, 178 nA rms, or 5.6 pA/rtHz spread over the band.

A frozen phase has neither the pump's switched-capacitor output resistance (the model's ROUT less the filter's Rf, about 500 ohm) nor the refresh of its gates in every cycle. It holds VPUMP at noise frequencies only through a flying capacitor, so the densities below about 10 MHz leave out the pump's output resistance and its noise and are not estimates of the running pump. At 1 kHz VOUT's node is far higher in impedance than in the running pump, and the flicker noise of the hv keeper on each Mp gate sets the density there. Only the integral from 1 kHz is an upper bound. The bench also prints the integral from 1 MHz up, without a row, and it leaves out the same.

## Real-number model

`rtl/curb_model.sv` is a real-number model of the macro for logic and system simulation. Its settled output is VOUT = VOUT_OPEN * VIN / VIN_FIT - ROUT * ILOAD and its ripple RIPPLE_OPEN + RIPPLE_SLOPE * ILOAD. After pump_en, VOUT stays at VIN for START_DELAY, while the soft start and the held pull-up keep it there, and then settles with TAU_START. PGOOD follows VOUT through TRIP and TRIP_FALL after CMP_DELAY, and pull_en takes VOUT to VIN with TAU_PULL. Its defaults are the tt fit.

The model bench (`benches/model/model.tcl`, a command bench of `signoff/curb.toml`) fits every parameter at each corner from block runs of the same sign-off run, all with the extracted core: the analog part settled at 0 and 100 uA, a start-up, a pull and DC sweeps of the divider and comparator up and down, which give both PGOOD trips. It then runs the model in Icarus at 50 uA, simulates the transistors at 50 uA, and prints the absolute difference of the two VOUTs. The fit (`benches/model/fit.tcl`) has its own tests, `make test-model`. The bench takes about 5 minutes of one thread a corner.

| Parameter | tt | slow | fast |
|---|---|---|---|
| VOUT_OPEN | 2.3897 V | 2.2701 V | 2.5063 V |
| ROUT | 1118 ohm | 1249 ohm | 1068 ohm |
| RIPPLE_OPEN, RIPPLE_SLOPE | 0.085 mV, 8.5 uV/uA | 0.080 mV, 9.9 uV/uA | 0.114 mV, 12.3 uV/uA |
| START_DELAY, TAU_START | 0.557 us, 112 ns | 0.801 us, 110 ns | 0.319 us, 91 ns |
| TRIP, TRIP_FALL | 1.8993 V, 1.8843 V | 1.8991 V, 1.8841 V | 1.8988 V, 1.8838 V |
| CMP_DELAY (rising), falling delay printed only | 297 ns, 192 ns | 387 ns, 230 ns | 227 ns, 156 ns |
| TAU_PULL | 116 ns | 123 ns | 94 ns |
| PGOOD after pump_en, model and transistors (a fit residual) | 0.962 us, 0.962 us | 1.324 us, 1.324 us | 0.616 us, 0.616 us |

## Test logic

The logic bench (`benches/logic/run.tcl`, no corner) runs a self-checking Icarus testbench around `rtl/curb_test.sv` and the model: the power-up sequence, a TEST restart with its count and pass bit checked against the model's own start-up time, PGOOD stuck high, PGOOD that never rises, TEST dropped in each state, and a reset test that counts every unknown output. It also runs the 21 cases of `tests/logic`, which `make test` runs too, among them partial resets that leave pump_en low or pull_en high in RUN, one of them on the edge that sees TEST. The last run had no failure in 168 checks and 21 cases. A case with a start-up time constant six times the slow corner's reads count 80 and pass 0, and a case at exactly the pass limit of 73 cycles reads pass 1.

`flow/run.tcl` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) on the logic, with CORNERS = slow fast, the IHP settings for fanout, tracks and fill, a clock tree of buf_1 cells without latency balancing, and the constraints in `flow/curb_test.sdc`. It then times the routed design with OpenSTA at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one corner a session, with a 5% derate. The flow bench runs it in its own folder and prints the worst setup and hold slack and the routing violations. The report readers have their own tests (`tests/flow`).

The sequencer's 18 flops take their clock through the kit's clock gate (sg13g2_lgcp_1), which opens only outside RUN, on an armed TEST request, or when pump_en is low or pull_en high in RUN, and the synchronisers and the armed flag stay on the free clock. `make gates` runs the flow into build/flow and turns its routed netlist (188 cells) into SPICE on the kit's cell models. The load bench simulates it in a deck of its own, beside the analog deck and at the same corner, in RUN, the state that holds at the 50 uA operating point: every flop's latch is set by .ic from the routed netlist, and the bench fails unless pump_en, pull_en, DONE, SDO and the gated clock keep their RUN levels. Measured in RUN at tt, the logic drew 44.3 uW ungated, 24.9 uW gated with the stock clock tree and 12.7 uW with the buf_1 tree (development runs of the load bench's logic deck).

## Datasheet

`doc/datasheet.rst` is the user guide: pins, operating conditions, characteristics over the corners, the power-up, reset and clock-loss rules, and the tester procedure with its expected counts. Its curves are drawn by `make curves` (`doc/curves.tcl`, Tcl driving gnuplot), whose last run took 32 minutes on 8 cores while a CI run shared the machine.

## Open items

`signoff/pending` lists what is not met yet, and `bash .ci/run` prints it. The run of `signoff/curb.toml` ends `SIGNOFF OPEN` while the list holds one of its rows, and the run of `signoff/curb_core.toml` ends `SIGNOFF PASS`.

| Item | Best figure | What stands in the way |
|---|---|---|
| load_efficiency, at least 0.50 at tt | 0.472 at tt | The 20/6 um plate driver that the droop after power-up needs leaves about 0.29 pF of fixed load a plate, and the detector's input RC adds a little clock power. A 9/2.4 um driver gave 0.503 but 103.8 mV of droop after power-up, and a 5/2 um driver about 0.50 but 106.9 mV at slow |
| testmode_fwd_tight, testmode_early_fwd_tight, clockloss_fwd_tight, at most 0.3 V | 0.323, 0.322 and 0.320 V at slow | At slow, the gate clocks stand above VDRV just after the enable of a restart that follows a pull, in both test entries and after a clock loss. The 0.4 V rows hold meanwhile |
| clockloss_pgood, at most 2 us | 2.36 us at tt, 2.73 us at slow, 2.02 us at fast | After the clocks return the reset is held about 70 ns, and the logic runs its synchroniser, its 64-cycle pull and a gap before the soft start |
| hold_reset_dip, at most 10 mV | 57.3 mV at fast | The switch stays on, but the park drops both plates while each Mp is still on, so the fix is in the park order |
| load_lv_cells and skew_lv_cells, at most 1.32 V | 1.322 and 1.334 V at fast | CLKP stands above VDRV across the park NMOS of each gate clock generator |
| function_lv_cells and testmode_early_lv_cells, at most 1.65 V | 2.41 to 4.93 V | The pull-up's delay_m drifts far below ground while VIN ramps from 0, which a long PMOS with an open drain also does alone in the model |
| clockloss_lv_cells and clockloss_levels_lv_cells, at most 1.65 V | 1.75 V at fast | A returning clock's clear kicks the detector's comparator outputs below ground |
| Review findings (review: rows) | | A test request during the start-up hold opens the pull-up switch for a cycle, the detector's timing at the MIM's high corner and under mismatch, and the detector's comparator outputs below ground. Each has its proposed fix in the design review |
| The macro's area (floorplan:area) | about 166,000 um2 estimated | Cf stays at 60 pF, because 40 pF failed the droop after power-up, so the area must come from the drawing |

The rest of the macro, outside the pump core and flying capacitors, is not drawn yet.
