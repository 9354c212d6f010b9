* CURB function bench: power-up of the whole macro with its logic, 3.8 us simulated
* CPU: about 360 to 400 s a corner, one ngspice thread, measured in single-bench runs
* The extracted core and the held pull-up raised it from about 250 s.

* VIN ramps from 0 in 1 us with the load connected, and reset is released at 1 us.
.param vin_start=0 vin_ramp=1u clk_start=0.2u skew_ns=0
.param stress_from=0 stress_to=3.8u
.include $ROOT/benches/curb_stimulus.inc
.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice
.include $ROOT/spice/curb_logic.spice

* tester inputs through 1 kohm
vrst_n rst_n_src 0 pwl(0 0 1u 0 1.0001u {vdd})
rrst_n rst_n_src rst_n 1k
vtest test_src 0 0
rtest test_src test 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
xlogic clkin1 rst_logic_n test pgood pull_en pump_en done sdo vin 0 curb_logic
* Load of 50 uA at 1.9 VIN, as a resistor, because a current sink would pull VOUT
* below ground while the supply ramps and the pump is parked.
rload vout 0 {1.9*vdd/50u}
cdone_load done 0 50f
csdo_load sdo 0 50f

* Start every node at 0 V, as at a real power-up. With all sources at 0 the operating
* point has floating gates and capacitor nodes, and a failed one leaves VPUMP near -1.2 V.
.param tran_step=200p
.tran {tran_step} 3.8u uic
.save v(vout) v(pgood) v(pump_en) v(pull_en)

* output over the last 5 cycles, counted only with PGOOD high at the end
.meas tran vout_end avg v(vout) from=3.7u to=3.8u
.meas tran vin_end avg v(vin) from=3.7u to=3.8u
.meas tran pgood_end find v(pgood) at=3.8u
.meas tran ratio param='pgood_end > 0.5*vin_end ? vout_end/vin_end : 0'

.include $ROOT/benches/curb_stress.meas
.include $ROOT/benches/curb_droop.meas
.end
