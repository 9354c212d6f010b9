* CURB model fit, PGOOD trips of the divider and comparator
* two DC sweeps of 2401 points, about 1 s
.include @header@
.include @netlist@

* supply, reference, and the output rail through the filter resistor
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1
vref vref_src 0 0.6
rref vref_src vref 10k
voutput vout_src 0 {vdd}
routput vout_src vout 600

xdivider vout tap 0 curb_divider
xcmp tap vref pgood vin 0 curb_cmp

* wire loads of the analog level, and a logic input on PGOOD
ctap_wire tap 0 15f
cvref_wire vref 0 30f
cpgood_wire pgood 0 30f
cpgood_load pgood 0 5f

.control
save v(vout) v(pgood)

* sweep up, then down
dc voutput @sweep_low@ @sweep_high@ 0.5m
meas dc trip_rise find v(vout) when v(pgood)=@half@ rise=1
echo "trip_rise = $&trip_rise"
dc voutput @sweep_high@ @sweep_low@ -0.5m
meas dc trip_fall find v(vout) when v(pgood)=@half@ fall=1
echo "trip_fall = $&trip_fall"
quit
.endc
.end
