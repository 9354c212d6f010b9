* CURB restart bench: reset on a running pump at 50 uA, 1.5 us simulated
* CPU: about 110 to 130 s a phase a corner, one ngspice thread, measured in single-bench runs
* The extracted core raised it from 60 to 80 s on the schematic core.

.param vin_start={vdd} vin_ramp=1n clk_start=2n skew_ns=0
* Stress is measured from 200 ns, after the pre-charged start has settled.
.param stress_from=200n stress_to=1.5u
.include $ROOT/benches/curb_stimulus.inc
.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice

* Reset drops pump_en and raises pull_en on the same instant, phase_ns into a clock cycle.
.param t_reset={300n+phase_ns*1n}
vpump_en pump_en_src 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+0.1n} 0)
rpump_en pump_en_src pump_en 1k
vpull_en pull_en_src 0 pwl(0 0 {t_reset} 0 {t_reset+0.1n} {vdd})
rpull_en pull_en_src pull_en 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
iload vout 0 50u

.include $ROOT/benches/curb_reset.inc
.include $ROOT/benches/curb_operating_point.inc

* Start from a converged operating point with both halves in pre-charge, as before the first
* clock edge. Each pre-charge gate floats on its cap, so it is set to its boosted level.
.ic v(vout)={1.9*vdd} v(xdut.vpump)={1.92*vdd}
.ic v(xdut.xpump.xcore.gn1)={1.9*vdd} v(xdut.xpump.xcore.gn2)={1.9*vdd}

.param tran_step=200p
.tran {tran_step} 1.5u
.save v(vout)

* output pulled to the supply by the end
.meas tran vout_end find v(vout) at=1.5u
.meas tran vin_end find v(vin) at=1.5u
.meas tran pull_residue_mv param='(vout_end-vin_end)*1000'

.include $ROOT/benches/curb_stress.meas
.end
