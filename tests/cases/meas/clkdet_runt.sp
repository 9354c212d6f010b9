Detector runs around an ideal detector whose reset is partial when the clocks return within 2 ns of its firing
* expect pulse_ns 0
* expect dropout4_share 1
* expect dropout8_share 0
* expect detect_min_ns 118
* expect detect_max_ns 138

.param vdd=1.2
.param n1=6 n2=6 lev1=0 lev2=0 park1=0 park2=0 t_return=1u t_end=320n
.param t_fire=240n hold=25n

vsupply vin 0 {vdd}
rsupply vin 0 500k

* output depth grows from nothing to the whole supply over the 2 ns after the firing
.param depth={min(1, max(0, (t_return - t_fire)/2n))} t_release={t_return + hold}
brst rst_logic_n 0 v = {vdd} * (1 - {depth} * (min(1, max(0, (time - {t_fire})/1e-10))
+ - min(1, max(0, (time - {t_release})/1e-10))))
rload rst_logic_n 0 1meg

.include ../../../benches/clkdet/clkdet.ctl
.end
