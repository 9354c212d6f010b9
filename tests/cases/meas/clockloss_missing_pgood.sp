Clock-loss measurements with the PGOOD node missing
* expect-fail pgood_return_us

.param vdd=1.2 t_stop=1u t_return=1.64u t_end=4.44u

vin vin 0 1.2
vout vout 0 2.3
vrst rst_logic_n 0 1.2

.tran 1n 4.44u
.include ../../../benches/curb_clockloss.meas
.end
