Detector runs around an ideal detector that fires at 240 ns and holds its reset 25 ns past the return
* expect detect_min_ns 118
* expect detect_max_ns 138
* expect dropout4_share 1
* expect dropout8_share 0
* expect pulse_ns 25
* expect quiet_share 1
* expect supply_ua 2.4

* Clock 1 last rises at 102 ns and falls at 112 ns after 6 cycles, clock 2 10 ns later, so the
* detection reads 118 ns from clock 2's fall alone and 138 ns from both stopped high.
.param vdd=1.2
.param n1=6 n2=6 lev1=0 lev2=0 park1=0 park2=0 t_return=1u t_end=320n
.param t_fire=240n hold=25n

* supply of 2.4 uA
vsupply vin 0 {vdd}
rsupply vin 0 500k

* output low from the firing to 25 ns past the return, unless the clocks return first
.param fires={t_return > t_fire ? 1 : 0} t_release={t_return + hold}
brst rst_logic_n 0 v = {vdd} * (1 - {fires} * (min(1, max(0, (time - {t_fire})/1e-10))
+ - min(1, max(0, (time - {t_release})/1e-10))))
rload rst_logic_n 0 1meg

.include ../../../benches/clkdet/clkdet.ctl
.end
