Clock loss after which PGOOD never rises again, with the deeper droop first
* expect pgood_return_us 2.8
* expect droop_mv 90

.param vdd=1.2 t_stop=1u t_return=1.64u t_end=4.44u

* VOUT dips 90 mV below VIN and then 60 mV
vin vin 0 1.2
vout vout 0 pwl(0 2.3 1.2u 2.3 1.3u 1.11 1.5u 1.11 1.6u 1.2 2.0u 1.2 2.05u 1.14 2.1u 1.14 2.15u 1.2)
vpgood pgood 0 pwl(0 1.2 1.2u 1.2 1.201u 0)
vrst rst_logic_n 0 pwl(0 1.2 1.1u 1.2 1.101u 0 1.65u 0 1.651u 1.2)

.tran 1n 4.44u
.include ../../../benches/curb_clockloss.meas
.end
