* CURB test logic as routed gates

* curb_test is the routed netlist on the kit's cells, typed out by make gates into
* build/flow/curb_test_gates.spice, which the deck includes beside this file.

.subckt curb_logic_gates CLKIN1 RST_N TEST PGOOD PULL_EN PUMP_EN DONE SDO VIN VSS
xtest CLKIN1 DONE PGOOD PULL_EN PUMP_EN RST_N SDO TEST VIN VSS curb_test

* wires from the logic's pins to the pins and blocks of the macro, estimated
cwire_clk CLKIN1 VSS 20f
cwire_rst RST_N VSS 20f
cwire_test TEST VSS 20f
cwire_pull PULL_EN VSS 10f
cwire_pump PUMP_EN VSS 10f
cwire_done DONE VSS 20f
cwire_sdo SDO VSS 20f
.ends curb_logic_gates
