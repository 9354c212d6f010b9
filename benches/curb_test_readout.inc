* CURB tester read-out, control lines
* The deck sets restart_edge, the rise of pump_en that starts the counted restart.

* restart edge and PGOOD rise on the transistors
meas tran t_restart when v(pump_en)=0.6 rise=$&restart_edge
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
let pass_bit = sdo_pass gt half
let stuck_bit = sdo_stuck gt half
let count_read = 128*(sdo_c7 gt half) + 64*(sdo_c6 gt half) + 32*(sdo_c5 gt half) + 16*(sdo_c4 gt half)
let count_read = count_read + 8*(sdo_c3 gt half) + 4*(sdo_c2 gt half) + 2*(sdo_c1 gt half) + (sdo_c0 gt half)

* A clear pass bit or a set stuck bit fails the row with 255 cycles.
let trusted = pass_bit * (1 - stuck_bit)
let count_error_cycles = trusted*abs(count_read - cycles_measured) + (1-trusted)*255
echo "pass_bit = $&pass_bit"
echo "stuck_bit = $&stuck_bit"
echo "count_read = $&count_read"
echo "cycles_measured = $&cycles_measured"
echo "count_error_cycles = $&count_error_cycles"
