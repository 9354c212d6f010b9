* CURB load bench, share of the test logic
* 120 ns simulated, about 120 to 140 s of one ngspice thread a corner with KLU
.include @header@
.include @cells@
.include @root@/build/flow/curb_test_gates.spice
.include @root@/spice/curb_logic_gates.spice

* Use the KLU solver. With the default solver the factorisation took six times the CPU at
* slow (ss, -40 C), for the same figures.
.option klu

* supply, CLKIN1 and the tester pins as in the analog bench
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1
vclk1 clk1_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk1 clk1_src clkin1 100
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k
vtest test_src 0 0
rtest test_src test 1k

* PGOOD high, as from the comparator of a settled pump
vpgood pgood_src 0 {vdd}
rpgood pgood_src pgood 1k

* The logic runs in RUN with the pump enabled and no test, the state that holds at the 50 uA
* operating point. Its sequencer's clock is gated there. The flops start in that state from
* .ic on their slave latches, which the bench writes from the routed netlist, because reaching
* RUN from reset takes the 64-cycle pull.
xlogic clkin1 rst_n test pgood pull_en pump_en done sdo vin 0 curb_logic_gates
cpull_en pull_en 0 5f
cpump_en pump_en 0 5f
cdone done 0 50f
csdo sdo 0 50f

@state@

.param tran_step=200p
.csparam tran_step={tran_step}

.control
save v(vsupply) v(clk1_src) i(vsupply) i(vclk1) v(vin) v(pull_en) v(pump_en) v(done) v(sdo)
+ v(xlogic.xtest.sequencer_clk)
tran $&tran_step 120n

* power over the four cycles after the first two
let supply_power = -v(vsupply)*i(vsupply)
let clock_power = -v(clk1_src)*i(vclk1)
meas tran p_supply avg supply_power from=40n to=120n
meas tran p_clk avg clock_power from=40n to=120n
echo "logic_supply_w = $&p_supply"
echo "logic_clock_w = $&p_clk"

* outputs and gated clock over the same cycles, which show that the logic stayed in RUN
meas tran vin_min min v(vin) from=40n to=120n
meas tran pump_en_min min v(pump_en) from=40n to=120n
meas tran pull_en_max max v(pull_en) from=40n to=120n
meas tran done_max max v(done) from=40n to=120n
meas tran sdo_max max v(sdo) from=40n to=120n
meas tran gated_clock_max max v(xlogic.xtest.sequencer_clk) from=40n to=120n
echo "logic_vin_min = $&vin_min"
echo "logic_pump_en_min = $&pump_en_min"
echo "logic_pull_en_max = $&pull_en_max"
echo "logic_done_max = $&done_max"
echo "logic_sdo_max = $&sdo_max"
echo "logic_gated_clock_max = $&gated_clock_max"
quit
.endc
.end
