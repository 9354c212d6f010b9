* CURB start-up bench: pull release and soft start, 3.0 us simulated unless run_us is set
* CPU: 170 to 340 s for 3 us and about 200 s for the 2 us of startup_skew, one ngspice thread, in
* whole sign-off runs

.param vin_start={vdd} vin_ramp=1n clk_start=2n skew_ns=0 load_ua=50 run_us=3.0
.param stress_from=0 stress_to={run_us*1u}
* pre-charge gate level after a 64-cycle park, within 25 mV of VIN in the restart bench
.param gn_parked={vdd}
.include $ROOT/benches/curb_stimulus.inc
.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice

* PULL_EN released at 100 ns, pump enabled one cycle later
* PULL_HOLD then keeps the pull-up on until VDRV can carry the load.
vpull_en pull_en_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpull_en pull_en_src pull_en 1k
vpump_en pump_en_src 0 pwl(0 0 120n 0 120.1n {vdd})
rpump_en pump_en_src pump_en 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
iload vout 0 {load_ua*1u}

.include $ROOT/benches/curb_reset.inc
.include $ROOT/benches/curb_operating_point.inc

* Start from a converged operating point in the parked state that the pull leaves, with VPUMP
* at VIN, VDRV and the Mp gates at ground and PARK high. The pre-charge gates float once VDRV
* has drained, so they are set to the value that a 64-cycle park leaves.
.ic v(xdut.xpump.xcore.gn1)={gn_parked} v(xdut.xpump.xcore.gn2)={gn_parked}
.save v(vin) v(vout) v(pump_en)

.include $ROOT/benches/curb_stress.meas
.include $ROOT/benches/curb_droop.meas

.param tran_step=200p
.csparam tran_step={tran_step}
.csparam run_end={run_us*1u}

.control
tran $&tran_step $&run_end

* final output, taken only where the last 400 ns agree within 2 mV
let final_from = run_end - 200n
let before_from = run_end - 400n
meas tran t_en when v(pump_en)=0.6 rise=1
meas tran vout_final avg v(vout) from=$&final_from to=$&run_end
meas tran vout_before avg v(vout) from=$&before_from to=$&final_from
meas tran vin_final avg v(vin) from=$&final_from to=$&run_end
meas tran vout_peak max v(vout) from=100n to=$&run_end
let band_low = 0.98*vout_final
meas tran t_in_band when v(vout)=$&band_low cross=LAST

* Print the whole run when the output never settles, overshoots the band or stays low.
let settled = abs(vout_final-vout_before) lt 2e-3
let in_band = vout_peak lt 1.02*vout_final
let started = vout_final gt 1.8*vin_final
let good = settled * in_band * started
let settle_us = good*(t_in_band-t_en)*1e6 + (1-good)*run_end*1e6
echo "settle_us = $&settle_us"

* Stop here, because ngspice would run the .meas lines a second time and fail them.
quit
.endc
.end
