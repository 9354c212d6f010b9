Forward bias on the pull-up's enable delay, the larger probe last
* expect fwd_gate 0.35
* expect fwd_sub_pullup 0.20
* expect max_fwd_v 0.35

.include quiet.inc

* Move one node at a time, each by its own amount
vi_pull_late inj_pull_late 0 pwl(0 0 50n 0 60n 0.7 90n 0.7 100n 0)
vi_delay inj_delay 0 pwl(0 0 150n 0 160n 0.95 190n 0.95 200n 0)
vi_latch inj_latch 0 pwl(0 0 250n 0 260n -1.9 290n -1.9 300n 0)
.end
