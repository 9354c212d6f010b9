* CURB skew bench: divider load only, clkin2 moved by skew_ns, 1.0 us simulated
* CPU: about 110 s a skew a corner, one ngspice thread, measured in a whole sign-off run
* The extracted core raised it from about 80 s on the schematic core.

.param vin_start={vdd} vin_ramp=1n clk_start=2n
.param stress_from=0.6u stress_to=1.0u
.include $ROOT/benches/curb_stimulus.inc
.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice

* pump enabled, pull-up off, both through a logic output's resistance
vpump_en pump_en_src 0 {vdd}
rpump_en pump_en_src pump_en 1k
vpull_en pull_en_src 0 0
rpull_en pull_en_src pull_en 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog

.include $ROOT/benches/curb_reset.inc
.include $ROOT/benches/curb_operating_point.inc

* Start from a converged operating point with both halves in pre-charge, as before the first
* clock edge. Each pre-charge gate floats on its cap, so it is set to its boosted level.
* VOUT starts well below the 1.95 limit, so that only a working pump can reach it.
.ic v(vout)={1.85*vdd} v(xdut.vpump)={1.85*vdd}
.ic v(xdut.xpump.xcore.gn1)={1.9*vdd} v(xdut.xpump.xcore.gn2)={1.9*vdd}

.param tran_step=200p
.tran {tran_step} 1.0u
.save v(vout)

* settled output, or 0 while it still moves more than 2 mV in 200 ns
.meas tran vout_end avg v(vout) from=0.8u to=1.0u
.meas tran vout_before avg v(vout) from=0.6u to=0.8u
.meas tran vin_end avg v(vin) from=0.8u to=1.0u
.meas tran drift_mv param='abs(vout_end-vout_before)*1000'
.meas tran ratio param='drift_mv < 2 ? vout_end/vin_end : 0'

.include $ROOT/benches/curb_stress.meas
.end
