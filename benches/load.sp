* CURB load bench: 50 uA, pre-charged, 1.2 us simulated
* CPU: about 115 s a corner, one ngspice thread, measured in a whole sign-off run
* The extracted core raised it from about 80 s on the schematic core. benches/load/run.tcl
* runs this deck beside the test logic's own deck and adds the two powers.

.param vin_start={vdd} vin_ramp=1n clk_start=2n skew_ns=0 iload=50u
.param stress_from=0.8u stress_to=1.2u
.include $ROOT/benches/curb_stimulus.inc
.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice

* pump enabled, pull-up off, both through a logic output's resistance
vpump_en pump_en_src 0 {vdd}
rpump_en pump_en_src pump_en 1k
vpull_en pull_en_src 0 0
rpull_en pull_en_src pull_en 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
iload vout 0 {iload}

.include $ROOT/benches/curb_reset.inc
.include $ROOT/benches/curb_operating_point.inc

* Start from a converged operating point near the settled output, to keep the run short, with
* both halves in pre-charge as before the first clock edge. Each pre-charge gate floats on its
* cap, so it is set to its boosted level.
.ic v(vout)={1.9*vdd} v(xdut.vpump)={1.92*vdd}
.ic v(xdut.xpump.xcore.gn1)={1.9*vdd} v(xdut.xpump.xcore.gn2)={1.9*vdd}

.param tran_step=200p
.tran {tran_step} 1.2u
.save v(vout) v(vsupply) v(clk1_src) v(clk2_src) i(vsupply) i(vclk1) i(vclk2)

* output over the last 20 cycles
.meas tran vout_avg avg v(vout) from=0.8u to=1.2u
.meas tran vin_avg avg v(vin) from=0.8u to=1.2u
.meas tran vout_max max v(vout) from=0.8u to=1.2u
.meas tran vout_min min v(vout) from=0.8u to=1.2u
.meas tran ratio param='vout_avg/vin_avg'
.meas tran ripple_mv param='(vout_max-vout_min)*1000'

* power of the analog part from the supply and both clock sources
.meas tran p_supply avg par('-v(vsupply)*i(vsupply)') from=0.8u to=1.2u
.meas tran p_clk1 avg par('-v(clk1_src)*i(vclk1)') from=0.8u to=1.2u
.meas tran p_clk2 avg par('-v(clk2_src)*i(vclk2)') from=0.8u to=1.2u
.meas tran pump_mw param='(p_supply+p_clk1+p_clk2)*1000'
.meas tran load_ua param='iload*1e6'

.include $ROOT/benches/curb_stress.meas
.end
