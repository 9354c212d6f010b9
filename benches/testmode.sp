* CURB test-mode bench: power-up, then one TEST restart read through SDO, 5.7 us simulated
* CPU: about 500 to 540 s a corner, one ngspice thread, measured in single-bench runs
* The extracted core and the held pull-up raised it from about 350 s.

.param vin_start=0 vin_ramp=200n clk_start=2n skew_ns=0
.param stress_from=0 stress_to=5.7u
.include $ROOT/benches/curb_stimulus.inc
.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice
.include $ROOT/spice/curb_logic.spice

* VIN ramps from 0 in 200 ns, reset is released at 240 ns, and TEST rises on the running pump at 2.5 us.
vrst_n rst_n_src 0 pwl(0 0 240n 0 240.1n {vdd})
rrst_n rst_n_src rst_n 1k
vtest test_src 0 pwl(0 0 2.5u 0 2.5001u {vdd})
rtest test_src test 1k

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
xlogic clkin1 rst_logic_n test pgood pull_en pump_en done sdo vin 0 curb_logic
* Load of 50 uA at 1.9 VIN, as a resistor, because a current sink would pull VOUT
* below ground while the supply ramps and the pump is parked.
rload vout 0 {1.9*vdd/50u}
cdone_load done 0 50f
csdo_load sdo 0 50f

.save v(vout) v(pgood) v(pump_en) v(pull_en) v(done) v(sdo)

.include $ROOT/benches/curb_stress.meas
.include $ROOT/benches/curb_droop.meas

.control
* Start every node at 0 V, as at a real power-up. The operating point of the
* whole macro with its logic fails at slow and leaves the bridges alternating.
tran 20p 5.7u uic

* restart edge and PGOOD rise on the transistors
meas tran t_restart when v(pump_en)=0.6 rise=2
meas tran t_pgood when v(pgood)=0.6 rise=1 from=$&t_restart
let cycles_measured = (t_pgood - t_restart)/20n

* Read SDO at the falling clock edges after DONE: pass, stuck, then the count MSB first.
meas tran t_done when v(done)=0.6 rise=1
let t_bit = t_done + 10n
meas tran sdo_pass find v(sdo) at=$&t_bit
let t_bit = t_done + 30n
meas tran sdo_stuck find v(sdo) at=$&t_bit
let t_bit = t_done + 50n
meas tran sdo_c7 find v(sdo) at=$&t_bit
let t_bit = t_done + 70n
meas tran sdo_c6 find v(sdo) at=$&t_bit
let t_bit = t_done + 90n
meas tran sdo_c5 find v(sdo) at=$&t_bit
let t_bit = t_done + 110n
meas tran sdo_c4 find v(sdo) at=$&t_bit
let t_bit = t_done + 130n
meas tran sdo_c3 find v(sdo) at=$&t_bit
let t_bit = t_done + 150n
meas tran sdo_c2 find v(sdo) at=$&t_bit
let t_bit = t_done + 170n
meas tran sdo_c1 find v(sdo) at=$&t_bit
let t_bit = t_done + 190n
meas tran sdo_c0 find v(sdo) at=$&t_bit
let half = 0.6
let count_read = 128*(sdo_c7 gt half) + 64*(sdo_c6 gt half) + 32*(sdo_c5 gt half) + 16*(sdo_c4 gt half)
let count_read = count_read + 8*(sdo_c3 gt half) + 4*(sdo_c2 gt half) + 2*(sdo_c1 gt half) + (sdo_c0 gt half)

* A clear pass bit or a set stuck bit fails the row with 255 cycles.
let trusted = (sdo_pass gt half) * (sdo_stuck lt half)
let count_error_cycles = trusted*abs(count_read - cycles_measured) + (1-trusted)*255
echo "count_read = $&count_read"
echo "cycles_measured = $&cycles_measured"
echo "count_error_cycles = $&count_error_cycles"

* Stop here, because ngspice would run the .meas lines a second time and fail them.
quit
.endc
.end
