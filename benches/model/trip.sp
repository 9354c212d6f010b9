* CURB model fit, PGOOD trips of the divider and comparator
* two DC sweeps of 2401 points, about 1 s, measured as in the pgood bench
.include @header@
.include @netlist@

* supply, reference, and the output rail through the filter resistor
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1
vref vref_src 0 0.6
rref vref_src vref 10k
voutput vout_src 0 {vdd}
routput vout_src vout 600

xdivider vout tap pgood_b 0 curb_divider
xcmp tap vref pgood pgood_b vin 0 curb_cmp

* wire loads of the analog level, and a logic input on PGOOD
ctap_wire tap 0 15f
cpgood_b_wire pgood_b 0 15f
cvref_wire vref 0 30f
cpgood_wire pgood 0 30f
cpgood_load pgood 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(pgood) v(vin)

* sweep up, then down, each on its own branch of the hysteresis
dc voutput @sweep_low@ @sweep_high@ 0.5m
wrdata trip_rise.txt v(vout) v(pgood) v(vin)
dc voutput @sweep_high@ @sweep_low@ -0.5m
wrdata trip_fall.txt v(vout) v(pgood) v(vin)
quit
.endc
.end
