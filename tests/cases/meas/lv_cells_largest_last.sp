lv stress spans of the cells, one cell at a time, each larger than the last
* expect lv_drv2 1.30
* expect lv_drv1 1.35
* expect lv_ctrl1 1.45
* expect lv_ctrl2 1.55
* expect lv_pullup 1.60
* expect lv_soft 1.65
* expect lv_clkdet 1.70
* expect lv_cells_v 1.70
* expect max_lv_v 0.60

.include quiet.inc

* Move one node of each cell, below ground or above its rail
vi_s23 inj_s23 0 pwl(0 0 50n 0 60n -0.7 90n -0.7 100n 0)
vi_s11 inj_s11 0 pwl(0 0 150n 0 160n 1.05 190n 1.05 200n 0)
vi_nandm1 inj_nandm1 0 pwl(0 0 250n 0 260n -0.55 290n -0.55 300n 0)
vi_gatem2 inj_gatem2 0 pwl(0 0 350n 0 360n 0.95 390n 0.95 400n 0)
vi_delay_n inj_delay_n 0 pwl(0 0 450n 0 460n -1.0 490n -1.0 500n 0)
vi_gh inj_gh 0 pwl(0 0 550n 0 560n 1.05 590n 1.05 600n 0)
vi_high2 inj_high2 0 pwl(0 0 650n 0 660n -1.1 690n -1.1 700n 0)
.end
