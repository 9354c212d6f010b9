Clock loss too short to park, PGOOD kept high and VOUT above VIN throughout
* expect pgood_return_us 0
* expect droop_mv 0
* expect clock_ok_v 1.2

.param vdd=1.2 t_stop=1u t_return=1.08u t_end=3.88u

* RST_LOGIC_N dips while the logic's own reset runs, before the stop, which must not count
vin vin 0 1.2
vout vout 0 2.3
vpgood pgood 0 pwl(0 0 0.5u 0 0.501u 1.2)
vrst rst_logic_n 0 pwl(0 0 0.3u 0 0.301u 1.2)

.tran 1n 3.88u
.include ../../../benches/curb_clockloss.meas
.end
