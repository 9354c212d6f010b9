* CURB model fit, settled output at one load
* 0.6 us simulated, about 45 to 60 s of one ngspice thread a run
.include @header@
.include @netlist@
.param vin_start={vdd} vin_ramp=1n clk_start=2n skew_ns=0
.include @root@/benches/curb_stimulus.inc
.include @root@/spice/curb_pump.spice
.include @root@/spice/curb_analog.spice

* pump enabled, pull-up off, both through a logic output's resistance
vpump_en pump_en_src 0 {vdd}
rpump_en pump_en_src pump_en 1k
vpull_en pull_en_src 0 0
rpull_en pull_en_src pull_en 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
iload vout 0 @load@

.include @root@/benches/curb_reset.inc
.include @root@/benches/curb_operating_point.inc

* Start from a converged operating point near the settled output, with both halves in
* pre-charge and each floating pre-charge gate at its boosted level.
.ic v(vout)=@vout_start@ v(xdut.vpump)=@vpump_start@
.ic v(xdut.xpump.xcore.gn1)={1.9*vdd} v(xdut.xpump.xcore.gn2)={1.9*vdd}

.control
save v(vout)
tran @step@ 0.6u

* output over the last five cycles, and the five before them to show that it has settled
meas tran vout_before avg v(vout) from=0.4u to=0.5u
meas tran vout_avg avg v(vout) from=0.5u to=0.6u
meas tran vout_pp pp v(vout) from=0.5u to=0.6u
echo "vout_before = $&vout_before"
echo "vout_avg = $&vout_avg"
echo "vout_pp = $&vout_pp"
quit
.endc
.end
