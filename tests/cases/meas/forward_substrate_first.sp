Forward bias, substrate first and the larger pump-core well bias second
* expect fwd_core_wells 0.35
* expect fwd_substrate 0.20
* expect max_fwd_v 0.35

.include quiet.inc

* GR 0.2 V below ground, then P1 0.35 V above VPUMP
vi_gr inj_gr 0 pwl(0 0 100n 0 110n -0.8 190n -0.8 200n 0)
vi_p1 inj_p1 0 pwl(0 0 400n 0 410n 0.95 490n 0.95 500n 0)
.end
