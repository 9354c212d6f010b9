lv stress in the pump core, the lower half first and the larger upper half second
* expect lv_gp2_vpump 1.40
* expect lv_gp2_p2 0.80
* expect lv_half2 1.40
* expect lv_gn1_vin 1.75
* expect lv_gn1_p1 1.25
* expect lv_half1 1.75
* expect max_lv_v 1.75
* expect lv_cells_v 1.20

.include quiet.inc

* GP2 0.9 V, 1.4 V below VPUMP, then GN1 2.95 V, 1.75 V above VIN
vi_gp2 inj_gp2 0 pwl(0 0 100n 0 110n -0.8 190n -0.8 200n 0)
vi_gn1 inj_gn1 0 pwl(0 0 400n 0 410n 1.25 490n 1.25 500n 0)
.end
