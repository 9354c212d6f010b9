Reverse bias, pump-core gate first and the lower shifter node second
* expect rev_core 3.30
* expect rev_pullup 3.10
* expect max_rev_v 3.30

.include quiet.inc

vi_gp2 inj_gp2 0 pwl(0 0 100n 0 110n 1.6 190n 1.6 200n 0)
vi_shifter inj_shifter 0 pwl(0 0 400n 0 410n 1.4 490n 1.4 500n 0)
.end
