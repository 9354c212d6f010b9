* CURB early test entry: power-up, then TEST raised during the start-up, read through SDO, 5.7 us simulated
* CPU: about 500 to 540 s a corner, one ngspice thread, measured in single-bench runs
* The extracted core and the held pull-up raised it from about 350 s.

.param vin_start=0 vin_ramp=200n clk_start=2n skew_ns=0
.param stress_from=0 stress_to=5.7u
.include $ROOT/benches/curb_stimulus.inc
.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice
.include $ROOT/spice/curb_logic.spice

* VIN ramps from 0 in 200 ns, reset is released at 240 ns, and TEST rises on the running pump at 2.5 us.
vrst_n rst_n_src 0 pwl(0 0 240n 0 240.1n {vdd})
rrst_n rst_n_src rst_n 1k
vtest test_src 0 pwl(0 0 2.5u 0 2.5001u {vdd})
rtest test_src test 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
xlogic clkin1 rst_logic_n test pgood pull_en pump_en done sdo vin 0 curb_logic
* Load of 50 uA at 1.9 VIN, as a resistor, because a current sink would pull VOUT
* below ground while the supply ramps and the pump is parked.
rload vout 0 {1.9*vdd/50u}
cdone_load done 0 50f
csdo_load sdo 0 50f

.save v(vout) v(pgood) v(pump_en) v(pull_en) v(done) v(sdo)

.include $ROOT/benches/curb_stress.meas
.include $ROOT/benches/curb_droop.meas

.param tran_step=200p
.csparam tran_step={tran_step}

.control
* Start every node at 0 V, as at a real power-up. The operating point of the
* whole macro with its logic fails at slow and leaves the bridges alternating.
tran $&tran_step 5.7u uic

* read the count of the second start, the test restart
let restart_edge = 2
.include $ROOT/benches/curb_test_readout.inc

* Stop here, because ngspice would run the .meas lines a second time and fail them.
quit
.endc
.end
