* Stand-ins for the divider and comparator whose trip, 0.6 V x 300 / 60 = 3.0 V,
* lies above the sweep, so PGOOD never rises
.subckt curb_divider VOUT TAP SHORT VSS
Rtop VOUT TAP 240k
Rbottom TAP VSS 60k
.ends

.subckt curb_cmp INP INN OUT OUTB VIN VSS
Bout OUT VSS v=v(VIN)/2*(1+tanh(2e4*(v(INP)-v(INN))))
Boutb OUTB VSS v=v(VIN)-v(OUT)
.ends
