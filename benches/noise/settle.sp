* CURB noise bench, settled pump at 50 uA
* Starts from a converged operating point near the settled output (the .ic lines below) and
* runs 25 cycles at a 100 ps step, which gave the held levels of 20 ps to 0.1 mV at tt.
* CPU: about 30 s a corner, one ngspice thread.
.param vin_start={vdd} vin_ramp=1n clk_start=2n skew_ns=0 iload=50u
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

* Start from a converged operating point at the settled output, with both halves in pre-charge
* and each pre-charge gate at its boosted level.
.ic v(vout)={1.945*vdd} v(xdut.vpump)={1.97*vdd}
.ic v(xdut.xpump.xcore.gn1)={1.9*vdd} v(xdut.xpump.xcore.gn2)={1.9*vdd}

.tran 100p 0.5u
.save v(vout) v(vin) v(xdut.xpump.p1) v(xdut.xpump.p2)
.save v(xdut.xpump.xcore.gn1) v(xdut.xpump.xcore.gn2)
.save v(xdut.xpump.xcore.gp1) v(xdut.xpump.xcore.gp2)

* output over the last five cycles
.meas tran vout_avg avg v(vout) from=0.4u to=0.5u
.meas tran vout_before avg v(vout) from=0.3u to=0.4u
.meas tran vin_avg avg v(vin) from=0.4u to=0.5u

* Take each capacitor-held node 5 ns into each clock phase of the last whole cycle, with
* clkin1 high at 467 ns (phase a) and clkin2 high at 477 ns (phase b).
.meas tran a_p1 find v(xdut.xpump.p1) at=467n
.meas tran a_p2 find v(xdut.xpump.p2) at=467n
.meas tran a_gn1 find v(xdut.xpump.xcore.gn1) at=467n
.meas tran a_gn2 find v(xdut.xpump.xcore.gn2) at=467n
.meas tran a_gp1 find v(xdut.xpump.xcore.gp1) at=467n
.meas tran a_gp2 find v(xdut.xpump.xcore.gp2) at=467n
.meas tran b_p1 find v(xdut.xpump.p1) at=477n
.meas tran b_p2 find v(xdut.xpump.p2) at=477n
.meas tran b_gn1 find v(xdut.xpump.xcore.gn1) at=477n
.meas tran b_gn2 find v(xdut.xpump.xcore.gn2) at=477n
.meas tran b_gp1 find v(xdut.xpump.xcore.gp1) at=477n
.meas tran b_gp2 find v(xdut.xpump.xcore.gp2) at=477n
.end
