* CURB clock-loss detector bench: each clock stopped at each level, dropouts, and returns across detection
* CPU: about 85 s at tt, one ngspice thread, 26 or 27 runs of 0.3 to 0.45 us at a 100 ps step
* Each run starts from a converged operating point at 'clock present'.

* Clock k runs n_k cycles, then parks at lev_k times VIN from its last fall plus park_k, and
* returns at t_return. The control script sets the parameters for each run.
.param n1=6 n2=6 lev1=0 lev2=0 park1=0 park2=0 t_return=1u t_end=320n
.param last_fall1={2n+(n1-1)*20n+10n} last_fall2={12n+(n2-1)*20n+10n}

* supply straight from the source, so that its current is the detector's alone
vsupply vin 0 {vdd}

* clocks through 100 ohm with 100 ps edges
vclk1 clk1_run 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n {n1})
vpark1 clk1_park clk1_run pwl(0 0 {last_fall1+park1} 0 {last_fall1+park1+100p} {lev1*vdd})
vback1 clk1_src clk1_park pulse(0 {vdd} {t_return} 100p 100p 9.9n 20n)
rclk1 clk1_src clkin1 100
vclk2 clk2_run 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n {n2})
vpark2 clk2_park clk2_run pwl(0 0 {last_fall2+park2} 0 {last_fall2+park2+100p} {lev2*vdd})
vback2 clk2_src clk2_park pulse(0 {vdd} {t_return+10n} 100p 100p 9.9n 20n)
rclk2 clk2_src clkin2 100

* reset pin high through 1 kohm
vrst_n rst_n_src 0 {vdd}
rrst_n rst_n_src rst_n 1k

xdut clkin1 clkin2 rst_n rst_logic_n vin 0 curb_clkdet

* Load of RST_LOGIC_N
* The macro's estimated wire to the logic (crst_logic_wire of curb_analog), then the routed
* logic's pin: 2.0 fF of its own wire and the input buffer that drives the two reset-synchroniser
* flops, whose pins and wire add 11.3 fF (the flow's SPEF and the kit's typical Liberty).
crst_logic_wire rst_logic_n 0 20f
crst_pin_wire rst_logic_n 0 2f
xreset_buffer reset_buffered rst_logic_n vin 0 sg13g2_buf_1
creset_flops reset_buffered 0 11.3f

* Start from an operating point at 'clock present', as the macro's benches do, with the
* timers empty and the hold node full. Both clocks sit low until 2 ns.
.ic v(xdut.low1)=0 v(xdut.low2)=0 v(xdut.high1)=0 v(xdut.high2)=0 v(xdut.held_b)={vdd}

.include $ROOT/benches/clkdet/clkdet.ctl
.end
