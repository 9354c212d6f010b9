* CURB model fit, pull to the supply from a settled output
* 0.5 us simulated, about 30 s of one ngspice thread
.include @header@
.include @netlist@
.param vin_start={vdd} vin_ramp=1n clk_start=2n skew_ns=0
.include @root@/benches/curb_stimulus.inc
.include @root@/spice/curb_pump.spice
.include @root@/spice/curb_analog.spice

* pump parked, pull-up on at 20 ns
vpump_en pump_en_src 0 0
rpump_en pump_en_src pump_en 1k
vpull_en pull_en_src 0 pwl(0 0 20n 0 20.1n {vdd})
rpull_en pull_en_src pull_en 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog

.include @root@/benches/curb_reset.inc
.include @root@/benches/curb_operating_point.inc

* Start from a converged operating point with the output and the reservoir at the open-circuit
* level, as a park leaves them for the cycle before the pull.
.ic v(vout)={1.99*vdd} v(xdut.vpump)={1.99*vdd}

.control
save v(vout) v(pull_en) v(pgood)
tran @step@ 0.5u

* fall to 1/e of the step, and the PGOOD edge after the falling trip
meas tran t_pull when v(pull_en)=@half@ rise=1
meas tran vout_pulled find v(vout) at=20n
let level = @vin@ + (vout_pulled - @vin@) * exp(-1)
meas tran t_fallen when v(vout)=$&level fall=1
meas tran t_trip when v(vout)=@trip_fall@ fall=1
meas tran t_pgood when v(pgood)=@half@ fall=1
echo "t_pull = $&t_pull"
echo "vout_pulled = $&vout_pulled"
echo "t_fallen = $&t_fallen"
echo "t_trip = $&t_trip"
echo "t_pgood = $&t_pgood"
quit
.endc
.end
