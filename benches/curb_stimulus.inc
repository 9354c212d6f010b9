* CURB bench stimulus

* supply through 1 ohm of package and grid
vsupply vsupply 0 pwl(0 {vin_start} {vin_ramp} {vdd})
rsupply vsupply vin 1

* differential 50 MHz clock through 100 ohm, 100 ps edges, both low before clk_start
vclk1 clk1_src 0 pulse(0 {vdd} {clk_start} 100p 100p 9.9n 20n)
rclk1 clk1_src clkin1 100
vclk2 clk2_src 0 pulse(0 {vdd} {clk_start+10n+skew_ns*1n} 100p 100p 9.9n 20n)
rclk2 clk2_src clkin2 100

* comparator reference through 10 kohm
vref vref_src 0 0.6
rref vref_src vref 10k

* PGOOD into a logic input, estimated
cpgood_load pgood 0 5f
