CURB PGOOD trip on the schematic divider and comparator
* DC sweep of 2401 points, about 0.4 s of CPU a sample

* Supplies and reference
Vsupply vin_source 0 {vdd}
Rsupply vin_source vin 1
Vreference vref_source 0 0.6
Rreference vref_source vref 10k

* Output rail through the 600 ohm output filter resistor
Voutput vout_source 0 1.2
Routput vout_source vout 600

Xdivider vout tap 0 curb_divider
Xcomparator tap vref pgood vin 0 curb_cmp

* Estimated logic input on PGOOD
Cpgood pgood 0 3f

.control
set num_threads=1
save v(vout) v(pgood) v(vin) v(tap)
dc Voutput 1.20 2.40 0.5m

* Measure the trip against half of the supply node
let half = v(vin)[0] / 2
let low_start = v(pgood)[0] lt half
let high_end = v(pgood)[length(v(pgood)) - 1] gt half
let trip_found = 0
meas dc trip_found find v(vout) when v(pgood)=$&half rise=1

* Print only a measured trip with PGOOD low below it and high above it
if (trip_found > 0) & (low_start > 0) & (high_end > 0)
  echo trip_v = $&trip_found
else
  echo pgood trip not found
end
.endc
.end
