* curb_test with a scan flop, whose slave latch the bench does not know

.subckt curb_test CLK DONE PGOOD PULL_EN PUMP_EN RST_N SDO TEST VDD VSS
xarmed__DFFE_PN0P_ armed clk_regs _009_ reset_sync_1_ VDD VSS sg13g2_dfrbpq_1
xcount_0___DFFE_PN0P_ count_0_ count_0_n gated_clk _022_ net34 scan_in scan_en VDD VSS sg13g2_sdfrbp_1
.ends curb_test
