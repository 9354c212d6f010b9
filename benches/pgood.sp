CURB PGOOD trips on the schematic divider and comparator
* DC sweeps up and down of 2401 points each, about 1.4 s of CPU a sample with the models loaded
* benches/pgood/post.tcl measures both trips from the two sweeps.

* Supplies and reference
Vsupply vin_source 0 {vdd}
Rsupply vin_source vin 1
Vreference vref_source 0 0.6
Rreference vref_source vref 10k

* Output rail through the 600 ohm output filter resistor
Voutput vout_source 0 1.2
Routput vout_source vout 600

Xdivider vout tap pgood_b 0 curb_divider
Xcomparator tap vref pgood pgood_b vin 0 curb_cmp

* Estimated logic input on PGOOD, and the wire back to the hysteresis switch
Cpgood pgood 0 3f
Cpgood_b pgood_b 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(pgood) v(vin)

* Sweep up from the low branch, then down from the high one
* Each sweep starts far from the trips and follows its own branch, as PGOOD switches the divider.
dc Voutput 1.20 2.40 0.5m
wrdata pgood_rise.txt v(vout) v(pgood) v(vin)
dc Voutput 2.40 1.20 -0.5m
wrdata pgood_fall.txt v(vout) v(pgood) v(vin)
quit
.endc
.end
