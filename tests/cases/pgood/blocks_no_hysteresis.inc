* Stand-ins for the divider and comparator without hysteresis
* Both trips are 0.6 V x 190 / 60 = 1.900000 V.
.subckt curb_divider VOUT TAP SHORT VSS
Rtop VOUT TAP 130k
Rbottom TAP VSS 60k
.ends

.subckt curb_cmp INP INN OUT OUTB VIN VSS
Bout OUT VSS v=v(VIN)/2*(1+tanh(2e4*(v(INP)-v(INN))))
Boutb OUTB VSS v=v(VIN)-v(OUT)
.ends
