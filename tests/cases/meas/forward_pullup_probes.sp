Forward and reverse bias on the pull-up's latch and enable-delay probes
* expect fwd_pullup 0.35
* expect fwd_gate 0.30
* expect fwd_sub_pullup 0.15
* expect max_fwd_v 0.35
* expect rev_pullup 3.25

.include quiet.inc

* Move one node at a time, the larger delay probe first
vi_latch inj_latch 0 pwl(0 0 50n 0 60n 1.55 90n 1.55 100n 0)
vi_delay_m inj_delay_m 0 pwl(0 0 150n 0 160n 0.9 190n 0.9 200n 0)
vi_delay inj_delay 0 pwl(0 0 250n 0 260n 0.8 290n 0.8 300n 0)
vi_pull_late inj_pull_late 0 pwl(0 0 350n 0 360n -0.75 390n -0.75 400n 0)
.end
