Forward bias on the rail, driver, soft-start and pull-up probes
* expect fwd_clk2 0.15
* expect fwd_drv1 0.25
* expect fwd_soft 0.30
* expect fwd_gate 0.35
* expect fwd_pullup 0.40
* expect fwd_sub_drive 0.25
* expect fwd_sub_pullup 0.15
* expect fwd_sub_gates 0.20
* expect max_fwd_v 0.40
* expect rev_pullup 3.30

.include quiet.inc

* Move one node at a time, each by its own amount
vi_clkn2 inj_clkn2 0 pwl(0 0 50n 0 60n 0.75 90n 0.75 100n 0)
vi_s12 inj_s12 0 pwl(0 0 150n 0 160n 0.85 190n 0.85 200n 0)
vi_parkm inj_parkm 0 pwl(0 0 250n 0 260n 0.9 290n 0.9 300n 0)
vi_late inj_late 0 pwl(0 0 350n 0 360n 0.95 390n 0.95 400n 0)
vi_gate inj_gate 0 pwl(0 0 450n 0 460n 1.6 490n 1.6 500n 0)
vi_plate2 inj_plate2 0 pwl(0 0 550n 0 560n -0.55 590n -0.55 600n 0)
vi_late_b inj_late_b 0 pwl(0 0 650n 0 660n -0.75 690n -0.75 700n 0)
vi_nandm2 inj_nandm2 0 pwl(0 0 750n 0 760n -0.5 790n -0.5 800n 0)
.end
