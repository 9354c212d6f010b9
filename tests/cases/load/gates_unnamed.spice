* curb_test with a flop that does not name its register

.subckt curb_test CLK DONE PGOOD PULL_EN PUMP_EN RST_N SDO TEST VDD VSS
xarmed__DFFE_PN0P_ armed clk_regs _009_ reset_sync_1_ VDD VSS sg13g2_dfrbpq_1
x_131_ _040_ gated_clk _022_ net34 VDD VSS sg13g2_dfrbpq_1
.ends curb_test
