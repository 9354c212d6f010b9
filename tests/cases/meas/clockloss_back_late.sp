Clock loss that parks the pump, PGOOD back once, then a glitch and back for good 1.8 us after the return
* expect pgood_return_us 1.8
* expect droop_mv 90
* expect clock_ok_v 0

.param vdd=1.2 t_stop=1u t_return=1.64u t_end=4.44u

* VOUT dips 300 mV below VIN before the stop, which must not count, then 60 mV and 90 mV
vin vin 0 1.2
vout vout 0 pwl(0 0.9 0.5u 0.9 0.51u 2.3 1.2u 2.3 1.3u 1.14 1.5u 1.14 1.6u 1.2 2.0u 1.2 2.05u 1.11 2.1u 1.11 2.15u 1.2 3.0u 1.2 3.5u 2.3)
vpgood pgood 0 pwl(0 1.2 1.2u 1.2 1.201u 0 3.04u 0 3.041u 1.2 3.1u 1.2 3.101u 0 3.44u 0 3.441u 1.2)
vrst rst_logic_n 0 pwl(0 1.2 1.1u 1.2 1.101u 0 1.65u 0 1.651u 1.2)

.tran 1n 4.44u
.include ../../../benches/curb_clockloss.meas
.end
