* CURB model fit, start-up from pump_en at 50 uA
* 1.6 us simulated, about 115 to 125 s of one ngspice thread
.include @header@
.include @netlist@
.param vin_start={vdd} vin_ramp=1n clk_start=2n skew_ns=0
.param gn_parked={vdd}
.include @root@/benches/curb_stimulus.inc
.include @root@/spice/curb_pump.spice
.include @root@/spice/curb_analog.spice

* pull-up released at 40 ns, pump enabled one cycle later
vpull_en pull_en_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
rpull_en pull_en_src pull_en 1k
vpump_en pump_en_src 0 pwl(0 0 60n 0 60.1n {vdd})
rpump_en pump_en_src pump_en 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
iload vout 0 50u

.include @root@/benches/curb_reset.inc
.include @root@/benches/curb_operating_point.inc

* Start from the parked state that a pull leaves. The pre-charge gates float once VDRV has
* drained, so they are set to the value that a 64-cycle park leaves.
.ic v(xdut.xpump.xcore.gn1)={gn_parked} v(xdut.xpump.xcore.gn2)={gn_parked}

.control
save v(vout) v(pump_en) v(pgood)
tran @step@ 1.6u

* crossings of the trip and of the high level, and the PGOOD edge
meas tran t_enable when v(pump_en)=@half@ rise=1
meas tran t_trip when v(vout)=@trip@ rise=1
meas tran t_high when v(vout)=@level_high@ rise=1
meas tran t_pgood when v(pgood)=@half@ rise=1
echo "t_enable = $&t_enable"
echo "t_high = $&t_high"
echo "t_trip = $&t_trip"
echo "t_pgood = $&t_pgood"
quit
.endc
.end
