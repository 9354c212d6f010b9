* CURB noise bench, one clock phase held
* ngspice has no periodic noise analysis and its devices are silent in transient, so the clocked
* pump's noise is estimated by .noise about one frozen phase, an estimate and no more. The
* operating point converges with every clock input at its level in the phase, the logic-driven
* nodes following, and the three nodes that the running pump keeps on a capacitor held at their
* levels 5 ns into the phase in the settling run. VPUMP and VOUT follow the held top plate
* through its conducting Mp, so that plate's hold carries the load and divider current.
* A frozen phase has neither the pump's switched-capacitor output resistance nor the refresh of
* its gates. It holds VPUMP only through a flying capacitor, so the densities below about 10 MHz
* leave out that resistance and its noise and are no estimate of the running pump. At 1 kHz
* VOUT's node is far higher in impedance than in the running pump, so only the integral from
* 1 kHz is an upper bound.
* CPU: about 1 s a phase, one ngspice thread.
.param iload=50u

* supply through 1 ohm, and each input clock held at its level in the phase
vsupply vsupply 0 dc {vdd} ac 1
rsupply vsupply vin 1
vclk1 clk1_src 0 @clk1@
rclk1 clk1_src clkin1 100
vclk2 clk2_src 0 @clk2@
rclk2 clk2_src clkin2 100
vref vref_src 0 0.6
rref vref_src vref 10k
cpgood_load pgood 0 5f

.include $ROOT/spice/curb_pump.spice
.include $ROOT/spice/curb_analog.spice

* pump enabled, pull-up off, reset high, as in the load bench
vpump_en pump_en_src 0 {vdd}
rpump_en pump_en_src pump_en 1k
vpull_en pull_en_src 0 0
rpull_en pull_en_src pull_en 1k
vrst_n rst_n_src 0 {vdd}
rrst_n rst_n_src rst_n 1k
crst_logic rst_logic_n 0 3f

xdut vin 0 vout clkin1 clkin2 vref pump_en pull_en pgood rst_n rst_logic_n curb_analog
iload vout 0 {iload}

* Tie every node to ground through 1 Tohm, as in the other benches.
.option rshunt=1e12

* Hold each node that the running pump keeps on a capacitor in this phase at its settled level,
* through 1 GH: a short at DC and more than 6 Gohm from 1 kHz up, so it adds no noise path.
@holds@

.control
op
@hold_prints@
echo "@phase@_vout_op = $&v(vout)"

noise v(vout) vsupply dec 20 1k 1g
setplot noise1
wrdata spectrum_@phase@.txt onoise_spectrum
setplot noise2
echo "@phase@_ngspice_rms_v = $&onoise_total"
quit
.endc
.end
