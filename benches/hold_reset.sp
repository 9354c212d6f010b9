* CURB hold reset bench: reset during the start-up hold at 50 uA, 320 ns simulated
* CPU: about 13 to 16 s a corner, one ngspice thread, measured in single-bench runs
* A 20 ps step gave every printed figure within 0.2% at tt and fast, at about 43 s a corner.
* It starts from a converged operating point of the parked pump, with the pull-up on.

.param vin_start={vdd} vin_ramp=1n clk_start=2n skew_ns=0
.param stress_from=0 stress_to=320n
* pre-charge gate level after a 64-cycle park, within 25 mV of VIN in the restart bench
.param gn_parked={vdd}
.include $ROOT/benches/curb_stimulus.inc
.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice

* PULL_EN released at 20 ns and the pump enabled one cycle later, as in the start-up. The reset
* comes 140 ns after the enable, past the pull-up's release delay at every corner and while
* PULL_HOLD still holds the switch, and drops pump_en and raises PULL_EN on the same instant.
.param t_release=20n t_enable=40n t_reset=180n
vpull_en pull_en_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.1n} 0 {t_reset} 0 {t_reset+0.1n} {vdd})
rpull_en pull_en_src pull_en 1k
vpump_en pump_en_src 0 pwl(0 0 {t_enable} 0 {t_enable+0.1n} {vdd} {t_reset} {vdd} {t_reset+0.1n} 0)
rpump_en pump_en_src pump_en 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
iload vout 0 50u

.include $ROOT/benches/curb_reset.inc
.include $ROOT/benches/curb_operating_point.inc

* Start from a converged operating point in the parked state that the pull leaves, with VPUMP
* at VIN, VDRV and the Mp gates at ground and PARK high. The pre-charge gates float once VDRV
* has drained, so they are set to the value that a 64-cycle park leaves.
.ic v(xdut.xpump.xcore.gn1)={gn_parked} v(xdut.xpump.xcore.gn2)={gn_parked}

.tran 100p 320n
.save v(xdut.vpump) v(xdut.pull_hold) v(xdut.xpullup.gate) v(xdut.xpullup.pull_late)

* The case is only run when PULL_HOLD is high and the delayed release has passed at the reset,
* so a reset outside the hold prints a dip of 1 V.
.meas tran hold_at_reset find v(xdut.pull_hold) at={t_reset}
.meas tran late_at_reset find v(xdut.xpullup.pull_late) at={t_reset}
.meas tran vin_at_reset find v(vin) at={t_reset}
.meas tran vpump_at_reset find v(xdut.vpump) at={t_reset}
.meas tran vpump_low min v(xdut.vpump) from={t_reset} to=320n
.meas tran held param='(hold_at_reset > 0.8*vin_at_reset) * (late_at_reset < 0.2*vin_at_reset)'
.meas tran hold_dip_mv param='held ? 1000*(vpump_at_reset-vpump_low) : 1000'

* highest level of the switch gate after the reset, near ground while the switch stays on
.meas tran switch_gate_high max v(xdut.xpullup.gate) from={t_reset} to=320n
.meas tran switch_gate_v param='held ? switch_gate_high : 1'

.include $ROOT/benches/curb_stress.meas
.end
