lv stress spans of the cells, one cell at a time, each smaller than the last
* expect lv_clkdet 1.75
* expect lv_pullup 1.50
* expect lv_soft 1.40
* expect lv_ctrl2 1.35
* expect lv_ctrl1 1.25
* expect lv_drv1 1.15
* expect lv_drv2 1.10
* expect lv_cells_v 1.75
* expect lv_half1 0.60
* expect lv_half2 1.05
* expect max_lv_v 1.05

.include quiet.inc

* Move one node of each cell, the detector's last listed node first
vi_net3 inj_net3 0 pwl(0 0 50n 0 60n 1.15 90n 1.15 100n 0)
vi_late_s inj_late_s 0 pwl(0 0 150n 0 160n -0.9 190n -0.9 200n 0)
vi_parkm inj_parkm 0 pwl(0 0 250n 0 260n 0.8 290n 0.8 300n 0)
vi_clkn2 inj_clkn2 0 pwl(0 0 350n 0 360n -0.45 390n -0.45 400n 0)
vi_gateb1 inj_gateb1 0 pwl(0 0 450n 0 460n 0.65 490n 0.65 500n 0)
vi_s13 inj_s13 0 pwl(0 0 550n 0 560n -0.55 590n -0.55 600n 0)
vi_s21 inj_s21 0 pwl(0 0 650n 0 660n 0.8 690n 0.8 700n 0)

* P2 0.55 V above its quiet level, 1.05 V above VIN
vi_p2 inj_p2 0 pwl(0 0 750n 0 760n 0.55 790n 0.55 800n 0)
.end
