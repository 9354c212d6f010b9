Droop with VOUT missing from the netlist
* expect-fail droop_mv

vq_vin vin 0 1.2
vq_pump_en pump_en 0 pwl(0 0 100n 0 110n 1.2)

.tran 1n 1u
.include ../../../benches/curb_droop.meas
.end
