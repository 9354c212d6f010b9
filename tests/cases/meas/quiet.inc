* Quiet probe levels for the measurement tests

* Each probed node is its quiet level plus an injection node that a case may drive.
* A case drives inj_NAME with a PWL, and the node then moves by exactly that voltage.
.param stress_from=0 stress_to=1u

* supply, output and enable
vq_vin vin inj_vin 1.2
vq_vout vout inj_vout 2.28
vq_pump_en pump_en inj_pump_en 1.2

* VPUMP domain, 0.6 V inside every junction
vq_vpump xdut.vpump inj_vpump 2.3
vq_p1 xdut.xpump.p1 inj_p1 1.7
vq_p2 xdut.xpump.p2 inj_p2 1.7
vq_gn1 xdut.xpump.xcore.gn1 inj_gn1 1.7
vq_gn2 xdut.xpump.xcore.gn2 inj_gn2 1.7
vq_gp1 xdut.xpump.xcore.gp1 inj_gp1 1.7
vq_gp2 xdut.xpump.xcore.gp2 inj_gp2 1.7

* pull-up, with its well 0.6 V above VPUMP
vq_well xdut.xpullup.well inj_well 2.9
vq_gate xdut.xpullup.gate inj_gate 1.7
vq_shifter xdut.xpullup.hold inj_shifter 1.7
vq_late_b xdut.xpullup.late_b inj_late_b 0.6
vq_late xdut.xpullup.late inj_late 0.6
vq_latch xdut.xpullup.latch inj_latch 1.7
vq_delay xdut.xpullup.delay inj_delay 0.6
vq_delay_m xdut.xpullup.delay_m inj_delay_m 0.6
vq_pull_late xdut.xpullup.pull_late inj_pull_late 0.6

* VDRV rail and the nodes it feeds, 0.6 V below the rail and 0.3 V above ground
vq_vdrv xdut.xpump.vdrv inj_vdrv 0.9
vq_clkn1 xdut.xpump.clkn1 inj_clkn1 0.3
vq_clkn2 xdut.xpump.clkn2 inj_clkn2 0.3
vq_clkp1 xdut.xpump.clkp1 inj_clkp1 0.3
vq_clkp2 xdut.xpump.clkp2 inj_clkp2 0.3
vq_norm1 xdut.xpump.xctrl1.norm inj_norm1 0.3
vq_norm2 xdut.xpump.xctrl2.norm inj_norm2 0.3
vq_plate1 xdut.xpump.plate1 inj_plate1 0.3
vq_plate2 xdut.xpump.plate2 inj_plate2 0.3
vq_s11 xdut.xpump.xdrv1.s1 inj_s11 0.3
vq_s12 xdut.xpump.xdrv1.s2 inj_s12 0.3
vq_s13 xdut.xpump.xdrv1.s3 inj_s13 0.3
vq_s21 xdut.xpump.xdrv2.s1 inj_s21 0.3
vq_s22 xdut.xpump.xdrv2.s2 inj_s22 0.3
vq_s23 xdut.xpump.xdrv2.s3 inj_s23 0.3
vq_nandm1 xdut.xpump.xctrl1.nandm inj_nandm1 0.3
vq_nandm2 xdut.xpump.xctrl2.nandm inj_nandm2 0.3

* VIN domain of the soft start and clock gates, 0.6 V inside both rails
vq_clka1 xdut.xpump.clka1 inj_clka1 0.6
vq_clka2 xdut.xpump.clka2 inj_clka2 0.6
vq_gatem1 xdut.xpump.xctrl1.gatem inj_gatem1 0.6
vq_gatem2 xdut.xpump.xctrl2.gatem inj_gatem2 0.6
vq_park xdut.xpump.park inj_park 0.6
vq_hold xdut.pull_hold inj_hold 0.6
vq_gh xdut.xpump.xsoft.gh inj_gh 0.6
vq_enb xdut.xpump.xsoft.enb inj_enb 0.6
vq_parkm xdut.xpump.xsoft.parkm inj_parkm 0.6
vq_holdm xdut.xpump.xsoft.holdm inj_holdm 0.6
vq_gr xdut.xpump.xsoft.gr inj_gr 0.6
vq_dr xdut.xpump.xsoft.dr inj_dr 0.6

* clock and tester inputs, the pull-up nodes that only the lv probes read, 0.6 V inside both rails
vq_pull_en pull_en inj_pull_en 0.6
vq_clkin1 clkin1 inj_clkin1 0.6
vq_clkin2 clkin2 inj_clkin2 0.6
vq_rst_n rst_n inj_rst_n 0.6
vq_rst_logic_n rst_logic_n inj_rst_logic_n 0.6
vq_gateb1 xdut.xpump.xctrl1.gateb inj_gateb1 0.6
vq_gateb2 xdut.xpump.xctrl2.gateb inj_gateb2 0.6
vq_delay_n xdut.xpullup.delay_n inj_delay_n 0.6
vq_late_m xdut.xpullup.late_m inj_late_m 0.6
vq_late_n xdut.xpullup.late_n inj_late_n 0.6
vq_late_s xdut.xpullup.late_s inj_late_s 0.6

* clock-loss detector, 0.6 V inside both rails
vq_clkf1 xdut.xclkdet.clkf1 inj_clkf1 0.6
vq_sp1 xdut.xclkdet.sp1 inj_sp1 0.6
vq_sn1 xdut.xclkdet.sn1 inj_sn1 0.6
vq_clk1_b xdut.xclkdet.clk1_b inj_clk1_b 0.6
vq_clk1 xdut.xclkdet.clk1 inj_clk1 0.6
vq_clkf2 xdut.xclkdet.clkf2 inj_clkf2 0.6
vq_sp2 xdut.xclkdet.sp2 inj_sp2 0.6
vq_sn2 xdut.xclkdet.sn2 inj_sn2 0.6
vq_clk2_b xdut.xclkdet.clk2_b inj_clk2_b 0.6
vq_clk2 xdut.xclkdet.clk2 inj_clk2 0.6
vq_vbp xdut.xclkdet.vbp inj_vbp 0.6
vq_vbn xdut.xclkdet.vbn inj_vbn 0.6
vq_low1 xdut.xclkdet.low1 inj_low1 0.6
vq_low2 xdut.xclkdet.low2 inj_low2 0.6
vq_high1 xdut.xclkdet.high1 inj_high1 0.6
vq_high2 xdut.xclkdet.high2 inj_high2 0.6
vq_ok_low1 xdut.xclkdet.ok_low1 inj_ok_low1 0.6
vq_ok_low2 xdut.xclkdet.ok_low2 inj_ok_low2 0.6
vq_ok_high1 xdut.xclkdet.ok_high1 inj_ok_high1 0.6
vq_ok_high2 xdut.xclkdet.ok_high2 inj_ok_high2 0.6
vq_lost xdut.xclkdet.lost inj_lost 0.6
vq_net1 xdut.xclkdet.net1 inj_net1 0.6
vq_net2 xdut.xclkdet.net2 inj_net2 0.6
vq_net3 xdut.xclkdet.net3 inj_net3 0.6
vq_held_b xdut.xclkdet.held_b inj_held_b 0.6
vq_sp3 xdut.xclkdet.sp3 inj_sp3 0.6
vq_held xdut.xclkdet.held inj_held 0.6
vq_sn3 xdut.xclkdet.sn3 inj_sn3 0.6
vq_rst_b xdut.xclkdet.rst_b inj_rst_b 0.6
vq_out_m xdut.xclkdet.out_m inj_out_m 0.6

* Tie every injection node to ground, so that an undriven one adds nothing
rtie_vin inj_vin 0 1k
rtie_vout inj_vout 0 1k
rtie_pump_en inj_pump_en 0 1k
rtie_vpump inj_vpump 0 1k
rtie_p1 inj_p1 0 1k
rtie_p2 inj_p2 0 1k
rtie_gn1 inj_gn1 0 1k
rtie_gn2 inj_gn2 0 1k
rtie_gp1 inj_gp1 0 1k
rtie_gp2 inj_gp2 0 1k
rtie_well inj_well 0 1k
rtie_gate inj_gate 0 1k
rtie_shifter inj_shifter 0 1k
rtie_late_b inj_late_b 0 1k
rtie_late inj_late 0 1k
rtie_latch inj_latch 0 1k
rtie_delay inj_delay 0 1k
rtie_delay_m inj_delay_m 0 1k
rtie_pull_late inj_pull_late 0 1k
rtie_vdrv inj_vdrv 0 1k
rtie_clkn1 inj_clkn1 0 1k
rtie_clkn2 inj_clkn2 0 1k
rtie_clkp1 inj_clkp1 0 1k
rtie_clkp2 inj_clkp2 0 1k
rtie_norm1 inj_norm1 0 1k
rtie_norm2 inj_norm2 0 1k
rtie_plate1 inj_plate1 0 1k
rtie_plate2 inj_plate2 0 1k
rtie_s11 inj_s11 0 1k
rtie_s12 inj_s12 0 1k
rtie_s13 inj_s13 0 1k
rtie_s21 inj_s21 0 1k
rtie_s22 inj_s22 0 1k
rtie_s23 inj_s23 0 1k
rtie_clka1 inj_clka1 0 1k
rtie_clka2 inj_clka2 0 1k
rtie_gatem1 inj_gatem1 0 1k
rtie_gatem2 inj_gatem2 0 1k
rtie_nandm1 inj_nandm1 0 1k
rtie_nandm2 inj_nandm2 0 1k
rtie_park inj_park 0 1k
rtie_hold inj_hold 0 1k
rtie_gh inj_gh 0 1k
rtie_enb inj_enb 0 1k
rtie_parkm inj_parkm 0 1k
rtie_holdm inj_holdm 0 1k
rtie_gr inj_gr 0 1k
rtie_dr inj_dr 0 1k
rtie_pull_en inj_pull_en 0 1k
rtie_clkin1 inj_clkin1 0 1k
rtie_clkin2 inj_clkin2 0 1k
rtie_rst_n inj_rst_n 0 1k
rtie_rst_logic_n inj_rst_logic_n 0 1k
rtie_gateb1 inj_gateb1 0 1k
rtie_gateb2 inj_gateb2 0 1k
rtie_delay_n inj_delay_n 0 1k
rtie_late_m inj_late_m 0 1k
rtie_late_n inj_late_n 0 1k
rtie_late_s inj_late_s 0 1k
rtie_clkf1 inj_clkf1 0 1k
rtie_sp1 inj_sp1 0 1k
rtie_sn1 inj_sn1 0 1k
rtie_clk1_b inj_clk1_b 0 1k
rtie_clk1 inj_clk1 0 1k
rtie_clkf2 inj_clkf2 0 1k
rtie_sp2 inj_sp2 0 1k
rtie_sn2 inj_sn2 0 1k
rtie_clk2_b inj_clk2_b 0 1k
rtie_clk2 inj_clk2 0 1k
rtie_vbp inj_vbp 0 1k
rtie_vbn inj_vbn 0 1k
rtie_low1 inj_low1 0 1k
rtie_low2 inj_low2 0 1k
rtie_high1 inj_high1 0 1k
rtie_high2 inj_high2 0 1k
rtie_ok_low1 inj_ok_low1 0 1k
rtie_ok_low2 inj_ok_low2 0 1k
rtie_ok_high1 inj_ok_high1 0 1k
rtie_ok_high2 inj_ok_high2 0 1k
rtie_lost inj_lost 0 1k
rtie_net1 inj_net1 0 1k
rtie_net2 inj_net2 0 1k
rtie_net3 inj_net3 0 1k
rtie_held_b inj_held_b 0 1k
rtie_sp3 inj_sp3 0 1k
rtie_held inj_held 0 1k
rtie_sn3 inj_sn3 0 1k
rtie_rst_b inj_rst_b 0 1k
rtie_out_m inj_out_m 0 1k

.tran 1n 1u
.include ../../../benches/curb_stress.meas
.include ../../../benches/curb_droop.meas
