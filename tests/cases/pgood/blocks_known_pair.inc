* Stand-ins for the divider and comparator with a known trip pair
* The foot resistor is shorted while PGOOD is low, so the trips are
* 0.6 V x 190 / 60 = 1.900000 V rising and 0.6 V x 190.6 / 60.6 = 1.887129 V falling.
.subckt curb_divider VOUT TAP SHORT VSS
Rtop VOUT TAP 130k
Rbottom TAP FOOT 60k
Rfoot FOOT VSS 600
Sshort FOOT VSS SHORT VSS shorting
.model shorting sw vt=0.6 vh=0.1 ron=1m roff=1e12
.ends

.subckt curb_cmp INP INN OUT OUTB VIN VSS
Bout OUT VSS v=v(VIN)/2*(1+tanh(2e4*(v(INP)-v(INN))))
Boutb OUTB VSS v=v(VIN)-v(OUT)
.ends
