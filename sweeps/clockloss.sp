* CURB clock-loss run: clocks stopped for 3 us under reset at 50 uA, 5.6 us simulated
* CPU: about 7 minutes at tt, one ngspice thread

.param stress_from=200n stress_to=5.6u

* supply through 1 ohm
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1

* Clocks run to 2.342 us, stop for 3 us, and run again from 5.342 us.
vclk1a clk1_mid 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n 117)
vclk1b clk1_src clk1_mid pulse(0 {vdd} 5.342u 100p 100p 9.9n 20n)
rclk1 clk1_src clkin1 100
vclk2a clk2_mid 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n 117)
vclk2b clk2_src clk2_mid pulse(0 {vdd} 5.352u 100p 100p 9.9n 20n)
rclk2 clk2_src clkin2 100

vref vref_src 0 0.6
rref vref_src vref 10k

* Reset released at 40 ns, asserted at 2.3 us, two cycles before the clocks stop, and released after they run again.
vrst_n rst_n_src 0 pwl(0 0 40n 0 40.1n {vdd} 2.3u {vdd} 2.3001u 0 5.4u 0 5.4001u {vdd})
rrst_n rst_n_src rst_n 1k
vtest test_src 0 0
rtest test_src test 1k

.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice
.include $ROOT/spice/curb_logic.spice

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
xlogic clkin1 rst_logic_n test pgood pull_en pump_en done sdo vin 0 curb_logic
rload vout 0 {1.9*vdd/50u}
cpgood_load pgood 0 5f
cdone_load done 0 50f
csdo_load sdo 0 50f

.include $ROOT/benches/curb_operating_point.inc

* Start from a converged operating point with reset low, so the pump is parked and the
* pull-up holds VPUMP at VIN. The pre-charge gates float, so they are set near VIN.
.ic v(xdut.xpump.xcore.gn1)={vdd} v(xdut.xpump.xcore.gn2)={vdd}

.tran 20p 5.6u
.save v(vout) v(pump_en) v(pull_en)

* output while the clocks are stopped
.meas tran vout_stopped_min min v(vout) from=2.4u to=5.3u
.meas tran vin_stopped avg v(vin) from=2.4u to=5.3u

.include $ROOT/benches/curb_stress.meas
.end
