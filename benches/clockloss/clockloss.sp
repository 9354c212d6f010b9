* CURB clock-loss bench: the clocks stop with RST_N high at 50 uA, then return
* CPU: measured below

* The clocks run 15 cycles from the pre-charged start, stop for some cycles, and run again.
* stop_case 0 stops both clocks low, 1 both high, and 2 CLKIN2 alone low. Cases 1 and 2 end
* 0.5 us after the return, once the park and the pull's start are past, because the restart
* that follows is the same as in case 0.
.param missing=8 cycles_before=15 stop_case=0
.param t_stop={2n+cycles_before*20n}
.param t_return={t_stop+missing*20n}
.param t_end={t_return+(stop_case > 0 ? 0.5u : 3.0u)}
.param stress_from={t_stop-20n} stress_to={t_end}
.param hold_level={stop_case == 1 ? vdd : 0}
.param clk1_cycles={stop_case == 2 ? cycles_before+missing : cycles_before}

* supply through 1 ohm
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1

* clocks through 100 ohm with 100 ps edges
* Each clock is the sum of its first cycles, a hold at the stop level while it is missing, and
* its cycles from the return on. A clock stopped high falls half a cycle before its return.
vclk1a clk1_mid 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n {clk1_cycles})
vclk1h clk1_hold clk1_mid pwl(0 0 {t_stop-10n} 0 {t_stop-10n+100p} {hold_level} {t_return-10n} {hold_level} {t_return-10n+100p} 0)
vclk1b clk1_src clk1_hold pulse(0 {vdd} {t_return} 100p 100p 9.9n 20n)
rclk1 clk1_src clkin1 100
vclk2a clk2_mid 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n {cycles_before})
vclk2h clk2_hold clk2_mid pwl(0 0 {t_stop} 0 {t_stop+100p} {hold_level} {t_return} {hold_level} {t_return+100p} 0)
vclk2b clk2_src clk2_hold pulse(0 {vdd} {t_return+10n} 100p 100p 9.9n 20n)
rclk2 clk2_src clkin2 100

vref vref_src 0 0.6
rref vref_src vref 10k

* tester inputs through 1 kohm, reset high throughout
vrst_n rst_n_src 0 {vdd}
rrst_n rst_n_src rst_n 1k
vtest test_src 0 0
rtest test_src test 1k

.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice
.include $ROOT/build/spice/curb_logic_running.spice

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
xlogic clkin1 rst_logic_n test pgood pull_en pump_en done sdo vin 0 curb_logic
iload vout 0 50u
cpgood_load pgood 0 5f
cdone_load done 0 50f
csdo_load sdo 0 50f

.include $ROOT/benches/curb_operating_point.inc

* Start from a converged operating point near the settled output, with the logic in the
* running state that power-up leaves, both halves in pre-charge as before the first clock
* edge, and each floating pre-charge gate at its boosted level.
.ic v(vout)={1.9*vdd} v(xdut.vpump)={1.92*vdd}
.ic v(xdut.xpump.xcore.gn1)={1.9*vdd} v(xdut.xpump.xcore.gn2)={1.9*vdd}
* The logic's outputs are unknown to the operating point, so they are set as it starts.
.ic v(pump_en)={vdd} v(xlogic.pump_a)={vdd} v(pull_en)=0 v(xlogic.pull_a)=0
.ic v(done)=0 v(xlogic.done_a)=0 v(sdo)=0 v(xlogic.sdo_a)=0

.param tran_step=200p
.tran {tran_step} {t_end}
.save v(vout) v(vin) v(pgood) v(rst_logic_n) v(pump_en) v(pull_en)

.include $ROOT/benches/curb_clockloss.meas
.include $ROOT/benches/curb_stress.meas
.end
