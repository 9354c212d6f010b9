* curb_test, routed gate-level netlist on the kit's cells, cut down to a few flops

.subckt curb_test CLK DONE PGOOD PULL_EN PUMP_EN RST_N SDO TEST VDD VSS
xarmed__DFFE_PN0P_ armed clk_regs _009_ reset_sync_1_ VDD VSS sg13g2_dfrbpq_1
xcount_0___DFFE_PN0P_ count_0_ gated_clk _022_ net34 VDD VSS sg13g2_dfrbpq_1
xcount_2___DFFE_PN0P_ count_2_ gated_clk _020_ net34 VDD VSS sg13g2_dfrbpq_2
xstate_1___DFF_PN1_ _006_ gated_clk _008_ reset_sync_1_ VDD VSS sg13g2_dfrbpq_1
xpull_en__DFFE_PN1P_ _005_ _005_n gated_clk _010_ net36 VDD VSS sg13g2_dfrbp_1
x_127_ net5 _005_ VDD VSS sg13g2_inv_1
xreset_sync_0___DFF_PN0__1 net VDD VSS sg13g2_tiehi
xsequencer_gate sequencer_clk clk active VDD VSS sg13g2_lgcp_1
.ends curb_test
