* CURB test logic through d_cosim

.subckt curb_logic CLKIN1 RST_N TEST PGOOD PULL_EN PUMP_EN DONE SDO VIN VSS

* input pin loads of the routed logic, estimated
cin_clk CLKIN1 VSS 5f
cin_rst RST_N VSS 3f
cin_test TEST VSS 3f
cin_pgood PGOOD VSS 3f

* Input bridges
abridge_in [%vd(CLKIN1 VSS) %vd(RST_N VSS) %vd(TEST VSS) %vd(PGOOD VSS)]
+ [clk_d rst_d test_d pgood_d] curb_logic_in
.model curb_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Hold reset high for 10 ps
* Icarus takes the inputs at time zero before any process waits on them, so a
* RST_N that is low from the start gives no edge and the logic stays unknown
* until the first clock. This source feeds nothing but its bridge.
vstart start VSS pwl(0 1 10p 1 11p 0)
abridge_start [%vd(start VSS)] [start_d] curb_logic_start
.model curb_logic_start adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
areset_start [rst_d start_d] rst_core curb_logic_or
.model curb_logic_or d_or rise_delay=1p fall_delay=1p

* Logic
* signoff puts the project root in for $ROOT. A delay under 10 ps makes d_cosim
* report that XSPICE time is behind its own.
acore [clk_d rst_core test_d pgood_d] [pull_d pump_d done_d sdo_d] curb_logic_core
.model curb_logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/curb_test.vvp"] delay=10p

* Output bridges
abridge_out [pull_d pump_d done_d sdo_d]
+ [%vd(pull_a VSS) %vd(pump_a VSS) %vd(done_a VSS) %vd(sdo_a VSS)] curb_logic_out
.model curb_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* Output drivers
xout_pull PULL_EN pull_a VIN VSS sg13g2_buf_2
xout_pump PUMP_EN pump_a VIN VSS sg13g2_buf_2
xout_done DONE done_a VIN VSS sg13g2_buf_2
xout_sdo SDO sdo_a VIN VSS sg13g2_buf_2

.ends curb_logic
