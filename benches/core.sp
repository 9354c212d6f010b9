* CURB core bench: drawn pump core and flying capacitors at 50 uA, pre-charged, 0.6 us simulated
* CPU: about 13 s a corner, one ngspice thread, measured in a whole sign-off run

.param t1=2n tperiod=20n vin_start={vdd}

* supply through 1 ohm of package and grid
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1

* Plate and gate clocks stand in for the clock generator and drivers of each half.
* Edges and delays follow its schematic at tt: clkn falls, the plate rises, then clkp falls,
* and in reverse order on the other edge, so no switch pair conducts at once.
.param dn_fall=0.05n dp_fall=0.3n dplate=0.18n dp_rise=0.09n dn_rise=0.38n
.param plate_width={tperiod/2-0.1n} clkn_width={tperiod/2+dn_rise-dn_fall-0.1n}
.param clkp_width={tperiod/2+dp_rise-dp_fall-0.5n}

* half 1, transfer phase starts at t1
vplate1 plate1_src 0 pulse(0 {vdd} {t1+dplate} 0.1n 0.1n {plate_width} {tperiod})
rplate1 plate1_src plate1 50
vclkn1 clkn1_src 0 pulse({vdd} 0 {t1+dn_fall} 0.1n 0.2n {clkn_width} {tperiod})
rclkn1 clkn1_src clkn1 100
vclkp1 clkp1_src 0 pulse({vdd} 0 {t1+dp_fall} 0.5n 0.1n {clkp_width} {tperiod})
rclkp1 clkp1_src clkp1 100

* half 2, half a period later
vplate2 plate2_src 0 pulse(0 {vdd} {t1+tperiod/2+dplate} 0.1n 0.1n {plate_width} {tperiod})
rplate2 plate2_src plate2 50
vclkn2 clkn2_src 0 pulse({vdd} 0 {t1+tperiod/2+dn_fall} 0.1n 0.2n {clkn_width} {tperiod})
rclkn2 clkn2_src clkn2 100
vclkp2 clkp2_src 0 pulse({vdd} 0 {t1+tperiod/2+dp_fall} 0.5n 0.1n {clkp_width} {tperiod})
rclkp2 clkp2_src clkp2 100

* park released, as the soft start holds it while the pump runs
vpark park_src 0 0
rpark park_src park 1k

* drawn core and flying capacitors
xcore p1 p2 clkn1 clkn2 clkp1 clkp2 park vin vpump 0 curb_pump_core
xfly plate1 p1 plate2 p2 0 curb_flycap

* 4 pF reservoir of two kit units, as in the filter, and the 50 uA load
xcres1 vpump 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcres2 vpump 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
iload vpump 0 50u

* start from both halves in pre-charge near the settled output
.ic v(vpump)={1.92*vdd} v(p1)={vdd} v(p2)={vdd}
+ v(xcore.gn1)={1.9*vdd} v(xcore.gn2)={1.9*vdd}
+ v(xcore.gp1)={1.92*vdd} v(xcore.gp2)={1.92*vdd}

.param tran_step=200p
.tran {tran_step} 0.6u
.save v(vpump) v(vin) v(p1) v(p2)

* output over the last 10 cycles
.meas tran vpump_avg avg v(vpump) from=0.4u to=0.6u
.meas tran vin_avg avg v(vin) from=0.4u to=0.6u
.meas tran vpump_early avg v(vpump) from=0.3u to=0.4u
.meas tran ratio param='vpump_avg/vin_avg'
.meas tran drift_mv param='(vpump_avg-vpump_early)*1000'
.end
