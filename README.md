# CURB

CURB is a low-ripple voltage doubler hard macro on IHP SG13G2. It turns the 1.14 to 1.26 V core supply (VIN) into a photodiode reverse bias near 2.3 V (VOUT), with at most 8 mV of filtered ripple at a 50 uA load. The pump core is a single-stage gate cross-coupled charge pump without blocking transistors, after "A robust high-efficiency cross-coupled charge pump circuit without blocking transistors" (Section III). Each half derives its gate clocks clkn and clkp from its own input clock and the lagging copy of its own bottom-plate clock, so no reversion current flows even when the two input clocks are skewed by 1 ns. A soft start ramps the rail of every pump clock driver and keeps the output at the supply until the pump can carry its load, an RC filter takes out the ripple, a divider and a 5-transistor OTA comparator give PGOOD, an hv PMOS pulls the output to the supply on restart, and a small test controller counts the clock cycles from a restart to PGOOD for the production tester.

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
RST_N  --->|  logic    |            |   +-----+   +---------+           |
           | (SV)      |            +---| cmp |<--| divider |<----------+
DONE,SDO <-+-----------+   VREF ------->| 5T  |   | rhigh   |
                                        +-----+   +---------+
```

## Results

Every figure below comes from the run `signoff run signoff/curb.toml` of the committed tree in a fresh clone (`bash .ci/run`, report build/signoff/curb/report.json), unless the row names another run. The pump core (curb_pump_core) and the flying capacitors (curb_flycap) are drawn, and every bench simulates their extracted netlist (capacitance only). The other blocks are simulated as transistors from their xschem netlists, with estimated wire loads. signoff prints these rows as "met on the schematic" because part of each run is still schematic; the run's cells.spice holds the extracted core.

| Row | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| Filtered ripple at 50 uA | at most 8 mV | 0.56 mV | 0.63 mV | 0.81 mV | extracted core | met |
| Ripple, stretch | at most 3 mV | 0.56 mV | 0.63 mV | 0.81 mV | extracted core | met |
| VOUT/VIN at 50 uA | at least 1.80 | 1.949 | 1.941 | 1.950 | extracted core | met |
| VOUT/VIN at 50 uA, stretch | at least 1.88 | 1.949 | 1.941 | 1.950 | extracted core | met |
| VOUT/VIN, divider only, clkin2 1 ns early and late | at least 1.95 | 1.991 | 1.990 | 1.988 | extracted core | met |
| Start-up to within 2% at 50 uA, from pump_en | at most 2 us | 0.90 us | 1.11 us | 0.62 us | extracted core | met |
| Input power at 50 uA, with the test logic | at most 0.6 mW | 0.314 mW | | | extracted core, routed logic | met |
| PGOOD rising trip, mean and 3 sigma of 40 samples | 1.825 to 1.975 V | 1.885 to 1.914 V | 1.885 to 1.914 V | 1.884 to 1.915 V | schematic | met |
| Whole macro from power-up, VOUT/VIN with PGOOD high | at least 1.80 | 1.947 | 1.938 | 1.949 | extracted core | met |
| Test count against the restart-to-PGOOD time | at most 2 cycles | 0.69 | 0.10 | 0.40 | extracted core | met |
| Drawn core alone, VPUMP/VIN at 50 uA (`signoff/curb_core.toml`) | at least 1.80 | 1.977 | 1.973 | 1.976 | extracted | met |
| Model VOUT at 50 uA against the transistors | at most 15 mV | 0.02 mV | 0.04 mV | 0.02 mV | model against extracted core | met |
| Model open-circuit VOUT/VIN (own row) | at least 1.95 | 1.991 | 1.991 | 1.989 | model | met |
| Model output resistance (own row) | at most 3420 ohm | 1025 ohm | 1140 ohm | 991 ohm | model | met |
| Logic bench, failed checks and unknown outputs | 0 | 0 | | | Icarus, RTL and model | met |
| Logic setup slack, slow and fast Liberty with 5% derate | at least 0 | 6.889 ns | | | routed logic | met |
| Logic hold slack, slow and fast Liberty with 5% derate | at least 0 | 0.069 ns | | | routed logic | met |
| Logic routing violations | 0 | 0 | | | routed logic | met |

The project's own rows hold the device stress. The lv figure is the largest gate-source, gate-drain or drain-source voltage of the pump core's lv devices. The forward figure is the largest forward bias of any p+ to n-well or n+ to substrate junction of the macro (the pump core, the VDRV and VIN wells of the gate clocks and drivers, the soft start, PARK and the pull-up's switch, shifter and well). The reverse figure is the largest reverse bias of any n+ or n-well to the substrate, held to the 12 V junction breakdown (BVNPW and BVPNW) of the SG13G2 Process Specification, section 2, Process Control Parameters. The droop is the largest fall of VOUT below VIN while pump_en is high.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lv stress, settled at 50 uA | at most 1.32 V | 1.19 V | 1.14 V | 1.24 V | met |
| lv stress, settled with skew | at most 1.32 V | 1.22 V | 1.18 V | 1.27 V | met |
| lv stress in start-up, power-up, test restart and reset | at most 1.65 V | 1.43 V | 1.30 V | 1.38 V | met |
| Forward bias in start-up | at most 0.4 V | 0.301 V | 0.327 V | 0.370 V | met |
| Forward bias in power-up, test restart and reset | at most 0.4 V | 0.296 V | 0.322 V | 0.370 V | met |
| Droop after the release, start-up, power-up and test restart | at most 100 mV | 67.8 mV | 63.8 mV | 65.7 mV | met |
| Reverse bias at 50 uA, in start-up and power-up | at most 12 V | 2.49 V | 2.38 V | 2.59 V | met |

The count in test mode read 49, 64 and 33 cycles at tt, slow and fast, against 48.3, 63.9 and 32.6 cycles measured from the restart to the PGOOD rise. The input power at slow and fast was 0.282 and 0.360 mW, of which the test logic drew 54, 47 and 65 uW at tt, slow and fast. The efficiency at 50 uA (VOUT times the load current over the input power, printed without a limit) was 0.373, 0.392 and 0.341. The whole CI run, from a fresh clone with an empty HOME, took 1616 s on 8 cores. The last CI run, on the tree with these documents, gave exactly the same figures in 2040 s with nothing else running.

Both runs, of `signoff/curb.toml` and of `signoff/curb_core.toml`, end `SIGNOFF PASS`, and `signoff/pending` is empty. Four planted faults are caught: a divider tap moved one unit (row pgood_trip), a pump-node wire load entered as 1.5 pF instead of 15 fF (row model_open_ratio), the pass limit compared with < instead of <= (row logic_bench), and a via left out of the Msn gates in the layout script (LVS of `signoff/curb_core.toml`).

## Layout

The pump core and its flying capacitors are drawn by `layout/curb_core.py`, which `make layout` runs to write build/gds/curb_pump_core.gds and build/gds/curb_flycap.gds. It places IHP's KLayout PCells and draws straight wires and via stacks between them. It is written in Python because KLayout has no Tcl, and KLayout is used because Magic's IHP device generators left Metal1 and Metal2 pieces under the kit's minimum area.

| Cell | Size | Contents |
|---|---|---|
| curb_pump_core | 99.8 x 52.2 um | The two halves mirrored about the core's axis, each with its NMOS row in a p+ substrate ring, its PMOS row in an n-well ring on VPUMP, and Csn then Csp going outward |
| curb_flycap | 269.5 x 269.5 um | A 6 by 6 array of 2.5 pF cap_cmim units, the outer ring of 20 units being dummies with their plates on VSS. C1 takes the left two inner columns and C2 the right two, in a substrate ring |

Every port is labelled on metal in the top cell, and so are GN1, GN2, GP1 and GP2, which the stress measurements probe. `signoff run signoff/curb_core.toml` finds no DRC violation in the kit's deck, matches both cells in LVS (18 devices and 10 ports, and 16 devices and 5 ports), and extracts 102.7 fF of wiring in the core and 366.8 fF in the flycap. Each pump node carries about 24 fF to VSS, 0.15% of C1, and each bottom plate about 119 fF. `doc/curb_core_layout.png` shows the core and is made by `make layout-png`.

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
| curb_clkdet | four 6 x 6 um MIM timers and 26 small devices | 40 x 30 um | 1,200 um2 | beside the clock pins on the axis |
| curb_filter | Cf as 16 units of 2.5 pF (4 x 4), Cres as two 2 pF units, Rf | 184 x 228 um | 42,000 um2 | Cres and Rf at the core's side, Cf in the output section |
| curb_pullup | hv switch, shifter and well switches in their own n-well and p+ ring | 50 x 40 um | 2,000 um2 | output section, at the VPUMP end of Rf |
| curb_divider | 19 rhigh units and the foot resistor in one row, a dummy at each end | 92 x 104 um | 9,600 um2 | output section, 50 um or more from any plate driver |
| curb_cmp | 5T OTA and inverters in a substrate ring | 45 x 50 um | 2,300 um2 | beside the divider, at the logic's end |
| curb_testctl | routed test logic, 151 cells | 124.5 x 124.5 um | 15,500 um2 | logic edge, at the comparator's end |

The cells add up to 131,400 um2 as rectangles. With the rings, the straps of the star ground and the gaps between sections, about 12% more, the macro comes to about 147,000 um2, or about 390 by 377 um. With Cf at its first 60 pF (24 units, 184 x 312 um) the same sum is about 164,000 um2, past the 150,000 um2 at which the floorplan calls for a smaller Cf, so Cf is 40 pF.

## Crossings

`make crossings` runs the shortest bench of each block once at the crossings of the ranges (`sweeps/curb_crossings.toml`), with the drawn core extracted, and a mismatch run of the load bench with 8 samples at slow. It takes about 13 minutes on 8 cores and is not part of CI. Its last run met every row. It was made before the leaf schematics were drawn and before the load bench took in the logic's share, so its load figures have no logic power. The drawn schematics netlist exactly as before (`tests/schematics`), so the circuit is the same.

| Crossing | Process, VIN, temperature, resistors, capacitors | Ripple | VOUT/VIN | Start-up | Forward bias | Droop | Core alone |
|---|---|---|---|---|---|---|---|
| slow_hot | ss, 1.14 V, 105 C, wcs, bcs | 0.60 mV | 1.940 | 0.96 us | 0.262 V | 66.1 mV | 1.973 |
| fast_hot_low | ff, 1.14 V, 105 C, bcs, bcs | 0.78 mV | 1.945 | 0.65 us | 0.322 V | 54.0 mV | 1.974 |
| fast_cold_high | ff, 1.26 V, -40 C, bcs, bcs | 0.81 mV | 1.952 | 0.68 us | 0.335 V | 48.2 mV | 1.976 |
| slow_passives_fast | ss, 1.14 V, -40 C, bcs, wcs | 0.50 mV | 1.950 | 1.13 us | 0.326 V | 57.7 mV | 1.977 |
| fast_passives_slow | ff, 1.26 V, 105 C, wcs, wcs | 0.45 mV | 1.950 | 0.87 us | 0.323 V | 54.4 mV | 1.980 |

The forward bias is the larger of the start-up and restart figures. At every crossing the lv stress stayed at or below 1.25 V settled and 1.45 V in start-up and restart, the reverse bias at or below 2.61 V, and the PGOOD trip between 1.884 and 1.915 V at 3 sigma of 40 samples. In the 8 mismatch samples at slow the ripple lay between 0.625 and 0.635 mV and VOUT/VIN between 1.9410 and 1.9413.

A clock loss under reset was run by `make clockloss` (clocks stopped for 3 us with RST_N low at 50 uA, tt, extracted core, on the circuit of the CI run above). VOUT stayed at 1.176 V or more with VIN at 1.20 V, the largest forward bias over every probed junction was 0.302 V, the largest lv stress 1.43 V and the largest reverse bias 2.46 V. The run is not part of CI.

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
| `benches/` | ngspice decks that `signoff` runs, with their shared stimulus, stress and droop measurements, and the command benches `load`, `model` and `logic` |
| `sweeps/` | Runs too long for CI: the clock loss and the crossings |
| `tests/` | Tests of the schematics, the logic, the flow's report readers, the model fit and the measurements, planted faults and test inputs |
| `signoff/` | The sign-off configurations, the copy of the locked limits and the list of open items |
| `doc/` | Datasheet and its curves, design review, design notes and the core layout picture |

## Schematics

Each leaf cell is an xschem schematic with its symbol. The seven cells that are not regular arrays (ctrlgen, clkdrv, softstart, pump core, filter, comparator and pull-up) are drawn with their wires, signal flow from left to right and supplies at the top and bottom, and each device carries the reason for its size. Edit them in xschem. The divider and the flycap are regular arrays, which `make schematics` types out from their descriptions in `xschem/gen/`, and `make test` fails when a committed array schematic differs from its description. `make netlist` turns the schematics into SPICE with xschem.

`tests/schematics/run.tcl` netlists every cell and compares it with the netlist of the generated schematic that it replaced (`tests/cases/schematics/`): the same ports in the same order, and the same devices, models, nodes and parameters, also in the same order, because mismatch samples draw their devices in netlist order. It also checks each symbol's pin order. Every MOS carries its junction areas and perimeters, and matched devices are separate instances so that each draws its own mismatch. The estimated wire loads of the nets that are still unrouted, between the blocks and to the pins, are plain capacitors labelled as estimates. The drawn cells carry no estimates, because their extraction gives their wiring and the MIM bottom plates.

## Operation

After RST_N rises, the test logic holds the pull-up on for 64 cycles of CLKIN1, releases it, and raises pump_en one cycle later. While pump_en is low, the soft start holds PARK high, which grounds VDRV, each Mp gate, the gate clocks and both plates. When pump_en rises, VDRV, the rail of every pump clock driver, ramps from 0 to VIN in 0.6 to 1.1 us, so every swing in the pump grows with VPUMP and no lv device sees more than its rating. At the same edge the soft start raises PULL_HOLD, which turns the pull-up on again within about 10 ns and keeps VPUMP at VIN until VDRV passes about 0.55 V. The pump can then carry the load, so VOUT stays within 68 mV of VIN before it rises. A low pump_en parks both halves at once in pre-charge, whatever the clocks are doing, and clears PULL_HOLD at once.

RST_N must be held low from at least two cycles before the input clocks stop until they run again. A pump left enabled without a clock lets VOUT droop below VIN under load and forward-biases the transfer wells.

When the tester raises TEST, the logic drops pump_en, raises pull_en one cycle later, pulls for 64 cycles, and restarts the pump. It counts CLKIN1 cycles from the pump_en edge to the synchronised PGOOD rise, less the two cycles of the synchroniser.

| Output | Meaning |
|---|---|
| DONE | High from the edge that ends the count until three cycles after TEST falls |
| SDO | Ten bits, one a CLKIN1 cycle, changing on rising edges from the edge that raises DONE: pass, stuck, then the 8-bit count MSB first. Sample each bit on the falling edge of CLKIN1, starting with the first falling edge at which DONE is high |
| pass | PGOOD was low at the end of the pull and rose within 100 cycles of pump_en |
| stuck | PGOOD was still high at the end of the pull |

A count of 255 means that PGOOD never rose, and the pass bit is then low. A TEST held high through reset starts no test until it falls and rises again.

## Notes on the figures

The benches simulate the extracted pump core and flying capacitors inside the schematic of the rest of the macro, with estimated wire loads on the nets between blocks. The input power includes the test logic, simulated from its routed netlist on the kit's cell models at the same corner. The load, skew, startup and restart benches start from a converged operating point, with 1 Tohm from every node to ground and the floating pre-charge gates set to their parked or settled values. The function and testmode benches start from every node at 0 V and ramp VIN, as a real power-up does. The load, skew and restart benches drive pump_en and pull_en through 1 kohm from the bench, and the function and testmode benches run the logic through ngspice's d_cosim with kit buffers on its outputs.

## Real-number model

`rtl/curb_model.sv` is a real-number model of the macro for logic and system simulation. Its settled output is VOUT = VOUT_OPEN * VIN / VIN_FIT - ROUT * ILOAD and its ripple RIPPLE_OPEN + RIPPLE_SLOPE * ILOAD. After pump_en, VOUT stays at VIN for START_DELAY, while the soft start and the held pull-up keep it there, and then settles with TAU_START. PGOOD follows VOUT through TRIP and TRIP_FALL after CMP_DELAY, and pull_en takes VOUT to VIN with TAU_PULL. Its defaults are the tt fit.

The model bench (`benches/model/model.tcl`, a command bench of `signoff/curb.toml`) fits every parameter at each corner from block runs of the same sign-off run, all with the extracted core: the analog part settled at 0 and 100 uA, a start-up, a pull and a DC sweep of the divider and comparator. It then runs the model in Icarus at 50 uA, simulates the transistors at 50 uA, and prints the absolute difference of the two VOUTs. The fit (`benches/model/fit.tcl`) has its own tests, `make test-model`. The bench takes about 5 minutes of one thread a corner.

| Parameter | tt | slow | fast |
|---|---|---|---|
| VOUT_OPEN | 2.3894 V | 2.2698 V | 2.5058 V |
| ROUT | 1025 ohm | 1140 ohm | 991 ohm |
| RIPPLE_OPEN, RIPPLE_SLOPE | 0.085 mV, 10.1 uV/uA | 0.076 mV, 11.8 uV/uA | 0.117 mV, 14.3 uV/uA |
| START_DELAY, TAU_START | 0.573 us, 108 ns | 0.743 us, 124 ns | 0.376 us, 78 ns |
| TRIP, TRIP_FALL | 1.8998 V | 1.8996 V | 1.8998 V |
| CMP_DELAY (rising), falling delay printed only | 296 ns, 191 ns | 391 ns, 227 ns | 220 ns, 155 ns |
| TAU_PULL | 77 ns | 81 ns | 64 ns |
| PGOOD after pump_en, model and transistors | 0.972 us, 0.972 us | 1.287 us, 1.287 us | 0.656 us, 0.656 us |

## Test logic

The logic bench (`benches/logic/run.tcl`, no corner) runs a self-checking Icarus testbench around `rtl/curb_test.sv` and the model: the power-up sequence, a TEST restart with its count and pass bit checked against the model's own start-up time, PGOOD stuck high, PGOOD that never rises, TEST dropped in each state, and a reset test that counts every unknown output. It also runs the 18 cases of `tests/logic`, which `make test` runs too. The last run had no failure in 142 checks and 18 cases.

`flow/run.tcl` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) on the logic, with CORNERS = slow fast, the IHP settings for fanout, clock tree, tracks and fill, and the constraints in `flow/curb_test.sdc`. It then times the routed design with OpenSTA at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one corner a session, with a 5% derate. The flow bench runs it in its own folder and prints the worst setup and hold slack and the routing violations. The report readers have their own tests (`tests/flow`). `make gates` runs the same flow into build/flow and turns its routed netlist (151 cells, 1,554 transistors) into SPICE on the kit's cell models, which the load bench simulates in a deck of its own, beside the analog deck and at the same corner, while the logic counts out its pull after reset. That state toggles more flops than the idle state of a running pump, so the share is an upper bound.

## Datasheet

`doc/datasheet.rst` is the user guide: pins, operating conditions, characteristics over the corners, the power-up, reset and clock-loss rules, and the tester procedure with its expected counts. Its curves are drawn by `make curves` (`doc/curves.tcl`, Tcl driving gnuplot), whose last run took 32 minutes on 8 cores while a CI run shared the machine.

## Open items

`signoff/pending` is empty: every row of the specification is built and met, and every fault is in place.
