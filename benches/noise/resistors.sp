* CURB resistor thermal noise
* Starts from the operating point with no DC across either resistor.
* CPU: under 1 s a corner, one ngspice thread.

* Each resistor sits across a 0 V source, and a unit transresistance turns its short-circuit
* noise current into the output voltage. With no DC across it, the kit's flicker term is zero,
* so the density at 1 MHz must be the thermal 4kT/R alone.
vrppd rppd_a 0 dc 0 ac 1
xrppd rppd_a 0 0 rppd w=2u l=4.36u
hrppd rppd_out 0 vrppd 1

vrhigh rhigh_a 0 dc 0 ac 1
xrhigh rhigh_a 0 0 rhigh w=2u l=91u
hrhigh rhigh_out 0 vrhigh 1

* circuit temperature as a node voltage, in C
btemp temp_c 0 v=temper

.control
op
let kelvin = v(temp_c) + 273.15
echo "res_temp_c = $&v(temp_c)"

* conductance at 1 kHz, far below either corner of the parasitic capacitance
ac lin 1 1k 1k
let g_rppd = abs(i(vrppd))
let g_rhigh = abs(i(vrhigh))

noise v(rppd_out) vrppd lin 1 1meg 1meg
let ratio = noise1.onoise_spectrum^2 / (4*1.380649e-23*op1.kelvin*ac1.g_rppd)
let ohm = 1/ac1.g_rppd
echo "rppd_ohm = $&ohm"
echo "rppd_ratio = $&ratio"

noise v(rhigh_out) vrhigh lin 1 1meg 1meg
let ratio = noise2.onoise_spectrum^2 / (4*1.380649e-23*op1.kelvin*ac1.g_rhigh)
let ohm = 1/ac1.g_rhigh
echo "rhigh_ohm = $&ohm"
echo "rhigh_ratio = $&ratio"
quit
.endc
.end
