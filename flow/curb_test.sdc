# CURB test controller constraints

current_design curb_test

# 50 MHz CLKIN1
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# Tester pins
# TEST and RST_N are budgeted to arrive 4 ns after the rising edge. The tester samples DONE and
# SDO on the falling edge, so they must settle 2 ns ahead of it.
set_input_delay 4.0 -clock clk [get_ports {rst_n test}]
set_output_delay 2.0 -clock clk -clock_fall [get_ports {done sdo}]

# Analog pins
# PGOOD comes from the comparator with no clock and enters a two-flop synchroniser, so only its
# setup path is held and hold is not checked. The enables drive the soft start and the pull-up's
# level shifter, which must see a clean edge within half a cycle.
set_input_delay 0.0 -clock clk [get_ports pgood]
set_false_path -hold -from [get_ports pgood]
set_output_delay 10.0 -clock clk [get_ports {pull_en pump_en}]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n test pgood}]
set_load 0.02 [get_ports {done sdo}]
set_load 0.01 [get_ports {pull_en pump_en}]
set_max_fanout 8 [current_design]

# Derate 5% for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
