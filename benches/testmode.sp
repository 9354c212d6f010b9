* CURB test-mode bench: TEST raised on a settled pump with PGOOD high, read through SDO, 3.4 us simulated
* CPU: measured below

* The clocks run from the pre-charged start, and TEST rises after five cycles.
.param t_test=102n t_end=3.4u
.param stress_from=0 stress_to={t_end}

* supply through 1 ohm
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1

* differential 50 MHz clock through 100 ohm, 100 ps edges
vclk1 clk1_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk1 clk1_src clkin1 100
vclk2 clk2_src 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n)
rclk2 clk2_src clkin2 100

vref vref_src 0 0.6
rref vref_src vref 10k

* tester inputs through 1 kohm, reset high throughout
vrst_n rst_n_src 0 {vdd}
rrst_n rst_n_src rst_n 1k
vtest test_src 0 pwl(0 0 {t_test} 0 {t_test+100p} {vdd})
rtest test_src test 1k

.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice
.include $ROOT/build/spice/curb_logic_running.spice

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
xlogic clkin1 rst_logic_n test pgood pull_en pump_en done sdo vin 0 curb_logic
* Load of 50 uA at 1.9 VIN, as a resistor, as in the power-up benches
rload vout 0 {1.9*vdd/50u}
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

.save v(vout) v(vin) v(pgood) v(pump_en) v(pull_en) v(done) v(sdo) v(test) v(rst_logic_n)

.include $ROOT/benches/curb_stress.meas
.include $ROOT/benches/curb_droop.meas

.param tran_step=200p
.csparam tran_step={tran_step}

.control
tran $&tran_step 3.4u

* PGOOD at the TEST edge, which the production entry needs high
meas tran t_test_edge when v(test)=0.6 rise=1
meas tran pgood_at_test_v find v(pgood) at=$&t_test_edge

* read the count of the first start, the test restart
let restart_edge = 1
.include $ROOT/benches/curb_test_readout.inc

* Stop here, because ngspice would run the .meas lines a second time and fail them.
quit
.endc
.end
