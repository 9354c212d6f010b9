# CURB

CURB is a low-ripple voltage doubler hard macro on IHP SG13G2. It turns the 1.14 to 1.26 V core supply (VIN) into a photodiode reverse bias near 2.3 V (VOUT), with at most 8 mV of filtered ripple at a 50 uA load. The pump core is a single-stage gate cross-coupled charge pump without blocking transistors, after "A robust high-efficiency cross-coupled charge pump circuit without blocking transistors" (Section III). Each half derives its gate clocks clkn and clkp from its own input clock and the lagging copy of its own bottom-plate clock, so no reversion current flows even when the two input clocks are skewed by 1 ns. A soft start ramps the rail of every pump clock driver, an RC filter takes out the ripple, a divider and a 5-transistor OTA comparator give PGOOD, an hv PMOS pulls the output to the supply on restart, and a small test controller counts the clock cycles from a restart to PGOOD for the production tester.

```
           +----------+   clk1,clk2    +-----------+ VPUMP +--------+ VOUT
CLKIN1 --->| ctrlgen  |--------------->| pump core |--+--->| filter |---+---> load
CLKIN2 --->| + clkdrv |  clkn1,2       | Mn Mp Msn |  |    | Rf Cf  |   |
           | softstart|  clkp1,2       | Msp Csn   |  |    +--------+   |
           +----^-----+--------------->| Csp, C1 C2|  |                 |
                | pump_en              +-----------+  |  +---------+    |
                |                                     +--| pullup  |    |
                |                      pull_en --------->| hv PMOS |    |
           +----+------+                                 | + shift |    |
TEST   --->|  test     |<-- pgood --+                    +---------+    |
RST_N  --->|  logic    |            |   +-----+   +---------+           |
           | (SV)      |            +---| cmp |<--| divider |<----------+
DONE,SDO <-+-----------+   VREF ------->| 5T  |   | rhigh   |
                                        +-----+   +---------+
```

## Results

Every figure below comes from the schematic (the leaf cells as transistors from their xschem netlists, with estimated wire loads) in the run `signoff run signoff/curb.toml` of the committed tree, as its report (build/signoff/curb/report.json) gives it. No block is drawn yet, so no figure comes from an extracted layout, although the rows marked "extracted" ask for one.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Filtered ripple at 50 uA (extracted) | at most 8 mV | 0.56 mV | 0.63 mV | 0.79 mV | met on the schematic |
| Ripple, stretch | at most 3 mV | 0.56 mV | 0.63 mV | 0.79 mV | met on the schematic |
| VOUT/VIN at 50 uA (extracted) | at least 1.80 | 1.947 | 1.939 | 1.948 | met on the schematic |
| VOUT/VIN at 50 uA, stretch | at least 1.88 | 1.947 | 1.939 | 1.948 | met on the schematic |
| VOUT/VIN, divider only, clkin2 1 ns early and late (extracted) | at least 1.95 | 1.988 | 1.988 | 1.986 | met on the schematic |
| Start-up to within 2% at 50 uA | at most 2 us | 0.75 us | 0.96 us | 0.54 us | met |
| Input power at 50 uA, without the logic's share | at most 0.6 mW | 0.263 mW | | | met |
| PGOOD rising trip, mean and 3 sigma of 40 samples | 1.825 to 1.975 V | 1.885 to 1.914 V | 1.885 to 1.914 V | 1.884 to 1.915 V | met |
| Whole macro from power-up, VOUT/VIN with PGOOD high | at least 1.80 | 1.945 | 1.938 | 1.946 | met |
| Test count against the restart-to-PGOOD time | at most 2 cycles | 0.60 | 0.40 | 0.67 | met |
| Model VOUT against the transistors | at most 15 mV | | | | not built |
| Logic bench, setup and hold slack, routing | | | | | not built |

The project's own rows hold the device stress. The lv figure is the largest gate-source, gate-drain or drain-source voltage of the pump core's lv devices, and the forward figure is the largest forward bias of a p+ to n-well or n+ to substrate junction.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lv stress, settled at 50 uA | at most 1.32 V | 1.19 V | 1.14 V | 1.24 V | met |
| lv stress, settled with skew | at most 1.32 V | 1.21 V | 1.17 V | 1.27 V | met |
| lv stress in start-up, power-up, test restart and reset | at most 1.65 V | 1.43 V | 1.35 V | 1.43 V | met |
| Forward bias in start-up | at most 0.4 V | 0.270 V | 0.478 V | 0.394 V | missed at slow, pending |
| Forward bias in power-up, test restart and reset | at most 0.4 V | 0.291 V | 0.292 V | 0.391 V | met |

The count in test mode read 44, 57 and 30 cycles at tt, slow and fast, against 43.4, 56.6 and 29.3 cycles measured from the restart to the PGOOD rise.

A clock loss under reset was run by `make clockloss` (clocks stopped for 3 us with RST_N low at 50 uA, tt, schematic). VOUT stayed at 1.176 V or more with VIN at 1.20 V, the largest forward bias was 0.279 V and the largest lv stress 1.30 V. The run is not part of CI.

The last line of the CI run is `SIGNOFF OPEN`: every failure in it is listed in `signoff/pending`, with its reason.

## Set-up and use

Two commands set up a fresh machine and run the project. The first runs the whole macro from power-up, with its logic co-simulated, at the typical corner. The second builds everything and passes the tests.

```
bash .ci/setup && make tt
bash .ci/setup && make test
```

`make signoff` runs the whole sign-off of `signoff/curb.toml`, and `bash .ci/run` is what CI runs. A whole CI run, from a fresh clone with an empty HOME, took 571 s on 8 cores. The project needs these tools, all of which are on the machine image: `signoff` (the sign-off command), ngspice 45 with XSPICE and its `ivlng` co-simulation library, xschem, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, GNU Make and Tcl. `.ci/setup` installs Make, rsync, Tcl, git and patch from Debian where they are missing, and stops if a design tool or the kit is missing.

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

## Layout of the project

| Path | What it holds |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, one block a file, typed out by `make schematics` from their descriptions in `xschem/gen/` |
| `spice/` | Hand-written SPICE levels above the leaves (`curb_pump`, `curb_analog`) and the co-simulation wrapper of the logic (`curb_logic`) |
| `rtl/` | The test logic in SystemVerilog |
| `benches/` | ngspice decks that `signoff` runs, with their shared stimulus and stress measurements |
| `tests/` | The logic testbench, planted faults and test inputs |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the list of open items |
| `doc/` | Design review and design notes |

## Schematics

Each leaf cell is described in a short Tcl file in `xschem/gen/`, which lists its ports and its devices with their sizes and the reason for each size, much like a netlist. `make schematics` types these out as xschem schematics, with every device on a grid and every pin joined by a net label, and `make netlist` turns the schematics into SPICE with xschem. The schematics are generated, so edit the description and run `make schematics`; `make test` fails when a committed schematic differs from its description. Every MOS carries its junction areas and perimeters, matched devices are separate instances so that each draws its own mismatch, and the estimated wire loads and the MIM bottom-plate parasitics that the kit's model lacks are plain capacitors labelled as estimates.

## Operation

After RST_N rises, the test logic holds the pull-up on for 64 cycles of CLKIN1, releases it, and raises pump_en one cycle later. VDRV, the rail of every pump clock driver, then ramps from 0 to VIN in about 0.5 us, so every swing in the pump grows with VPUMP and no lv device sees more than its rating. A low pump_en parks both halves at once in pre-charge, whatever the clocks are doing.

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

Every figure in the results table comes from the schematic: the leaf cells simulated as transistors from their xschem netlists, with the estimated wire loads that the schematics and SPICE levels carry. No block is drawn yet, so no figure comes from an extracted layout. The input power leaves out the test logic's share, because the logic has not been through its place-and-route flow yet. The load, skew and restart benches drive pump_en and pull_en through 1 kohm from the bench, and the function and testmode benches run the logic through ngspice's d_cosim with kit buffers on its outputs.
