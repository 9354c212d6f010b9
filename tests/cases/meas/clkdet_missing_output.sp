Detector runs with the detector's output missing from the netlist
* expect detect_min_ns 1000
* expect detect_max_ns 1000
* expect dropout4_share 0.5
* expect dropout8_share 0.5
* expect pulse_ns 0

.param vdd=1.2
.param n1=6 n2=6 lev1=0 lev2=0 park1=0 park2=0 t_return=1u t_end=320n

vsupply vin 0 {vdd}
rsupply vin 0 500k
vother other 0 {vdd}
rload other 0 1meg

.include ../../../benches/clkdet/clkdet.ctl
.end
