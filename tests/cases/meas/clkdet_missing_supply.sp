Detector runs with the supply source missing, whose current must read as a failure
* expect supply_ua 1000
* expect pulse_ns 25

.param vdd=1.2
.param n1=6 n2=6 lev1=0 lev2=0 park1=0 park2=0 t_return=1u t_end=320n
.param t_fire=240n hold=25n

vin vin 0 {vdd}
rsupply vin 0 500k

.param fires={t_return > t_fire ? 1 : 0} t_release={t_return + hold}
brst rst_logic_n 0 v = {vdd} * (1 - {fires} * (min(1, max(0, (time - {t_fire})/1e-10))
+ - min(1, max(0, (time - {t_release})/1e-10))))
rload rst_logic_n 0 1meg

.include ../../../benches/clkdet/clkdet.ctl
.end
