* CURB tester reset for benches without the logic

* RST_N held high through a logic output's resistance, and the logic's reset pin on RST_LOGIC_N
vrst_n rst_n_src 0 {vdd}
rrst_n rst_n_src rst_n 1k
crst_logic rst_logic_n 0 3f

* Print the detector's lowest output, which stays at VIN unless a clock-loss reset parks the pump.
.save v(rst_logic_n)
.meas tran clock_ok_v min v(rst_logic_n)
