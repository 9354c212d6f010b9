Forward bias and lv stress with the soft start's HOLDM probe missing from the netlist
* expect-fail max_fwd_v
* expect-fail max_rev_v
* expect-fail lv_soft
* expect-fail lv_cells_v

* Every probed node but HOLDM, at its quiet level
.param stress_from=0 stress_to=1u

* supply, output and enable
vq_vin vin 0 1.2
vq_vout vout 0 2.28
vq_pump_en pump_en 0 1.2

* VPUMP domain, 0.6 V inside every junction
vq_vpump xdut.vpump 0 2.3
vq_p1 xdut.xpump.p1 0 1.7
vq_p2 xdut.xpump.p2 0 1.7
vq_gn1 xdut.xpump.xcore.gn1 0 1.7
vq_gn2 xdut.xpump.xcore.gn2 0 1.7
vq_gp1 xdut.xpump.xcore.gp1 0 1.7
vq_gp2 xdut.xpump.xcore.gp2 0 1.7

* pull-up, with its well 0.6 V above VPUMP
vq_well xdut.xpullup.well 0 2.9
vq_gate xdut.xpullup.gate 0 1.7
vq_shifter xdut.xpullup.hold 0 1.7
vq_late_b xdut.xpullup.late_b 0 0.6
vq_late xdut.xpullup.late 0 0.6
vq_latch xdut.xpullup.latch 0 1.7
vq_delay xdut.xpullup.delay 0 0.6
vq_delay_m xdut.xpullup.delay_m 0 0.6
vq_pull_late xdut.xpullup.pull_late 0 0.6

* VDRV rail and the nodes it feeds, 0.6 V below the rail and 0.3 V above ground
vq_vdrv xdut.xpump.vdrv 0 0.9
vq_clkn1 xdut.xpump.clkn1 0 0.3
vq_clkn2 xdut.xpump.clkn2 0 0.3
vq_clkp1 xdut.xpump.clkp1 0 0.3
vq_clkp2 xdut.xpump.clkp2 0 0.3
vq_norm1 xdut.xpump.xctrl1.norm 0 0.3
vq_norm2 xdut.xpump.xctrl2.norm 0 0.3
vq_plate1 xdut.xpump.plate1 0 0.3
vq_plate2 xdut.xpump.plate2 0 0.3
vq_s11 xdut.xpump.xdrv1.s1 0 0.3
vq_s12 xdut.xpump.xdrv1.s2 0 0.3
vq_s13 xdut.xpump.xdrv1.s3 0 0.3
vq_s21 xdut.xpump.xdrv2.s1 0 0.3
vq_s22 xdut.xpump.xdrv2.s2 0 0.3
vq_s23 xdut.xpump.xdrv2.s3 0 0.3
vq_nandm1 xdut.xpump.xctrl1.nandm 0 0.3
vq_nandm2 xdut.xpump.xctrl2.nandm 0 0.3

* VIN domain of the soft start and clock gates, 0.6 V inside both rails
vq_clka1 xdut.xpump.clka1 0 0.6
vq_clka2 xdut.xpump.clka2 0 0.6
vq_gatem1 xdut.xpump.xctrl1.gatem 0 0.6
vq_gatem2 xdut.xpump.xctrl2.gatem 0 0.6
vq_park xdut.xpump.park 0 0.6
vq_hold xdut.pull_hold 0 0.6
vq_gh xdut.xpump.xsoft.gh 0 0.6
vq_enb xdut.xpump.xsoft.enb 0 0.6
vq_parkm xdut.xpump.xsoft.parkm 0 0.6
vq_gr xdut.xpump.xsoft.gr 0 0.6
vq_dr xdut.xpump.xsoft.dr 0 0.6

* clock and tester inputs, the pull-up nodes that only the lv probes read, 0.6 V inside both rails
vq_pull_en pull_en 0 0.6
vq_clkin1 clkin1 0 0.6
vq_clkin2 clkin2 0 0.6
vq_rst_n rst_n 0 0.6
vq_rst_logic_n rst_logic_n 0 0.6
vq_gateb1 xdut.xpump.xctrl1.gateb 0 0.6
vq_gateb2 xdut.xpump.xctrl2.gateb 0 0.6
vq_delay_n xdut.xpullup.delay_n 0 0.6
vq_late_m xdut.xpullup.late_m 0 0.6
vq_late_n xdut.xpullup.late_n 0 0.6
vq_late_s xdut.xpullup.late_s 0 0.6

* clock-loss detector, 0.6 V inside both rails
vq_clkf1 xdut.xclkdet.clkf1 0 0.6
vq_sp1 xdut.xclkdet.sp1 0 0.6
vq_sn1 xdut.xclkdet.sn1 0 0.6
vq_clk1_b xdut.xclkdet.clk1_b 0 0.6
vq_clk1 xdut.xclkdet.clk1 0 0.6
vq_clkf2 xdut.xclkdet.clkf2 0 0.6
vq_sp2 xdut.xclkdet.sp2 0 0.6
vq_sn2 xdut.xclkdet.sn2 0 0.6
vq_clk2_b xdut.xclkdet.clk2_b 0 0.6
vq_clk2 xdut.xclkdet.clk2 0 0.6
vq_vbp xdut.xclkdet.vbp 0 0.6
vq_vbn xdut.xclkdet.vbn 0 0.6
vq_low1 xdut.xclkdet.low1 0 0.6
vq_low2 xdut.xclkdet.low2 0 0.6
vq_high1 xdut.xclkdet.high1 0 0.6
vq_high2 xdut.xclkdet.high2 0 0.6
vq_ok_low1 xdut.xclkdet.ok_low1 0 0.6
vq_ok_low2 xdut.xclkdet.ok_low2 0 0.6
vq_ok_high1 xdut.xclkdet.ok_high1 0 0.6
vq_ok_high2 xdut.xclkdet.ok_high2 0 0.6
vq_lost xdut.xclkdet.lost 0 0.6
vq_net1 xdut.xclkdet.net1 0 0.6
vq_net2 xdut.xclkdet.net2 0 0.6
vq_net3 xdut.xclkdet.net3 0 0.6
vq_held_b xdut.xclkdet.held_b 0 0.6
vq_sp3 xdut.xclkdet.sp3 0 0.6
vq_held xdut.xclkdet.held 0 0.6
vq_sn3 xdut.xclkdet.sn3 0 0.6
vq_rst_b xdut.xclkdet.rst_b 0 0.6
vq_out_m xdut.xclkdet.out_m 0 0.6


.tran 1n 1u
.include ../../../benches/curb_stress.meas
.end
