v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 440 0 0 {name=p1 lab=CLKIN1}
C {ipin.sym} 0 480 0 0 {name=p2 lab=CLKIN2}
C {ipin.sym} 0 520 0 0 {name=p3 lab=RST_N}
C {opin.sym} 4020 55 0 0 {name=p4 lab=RST_LOGIC_N}
C {iopin.sym} 0 -100 0 1 {name=p5 lab=VIN}
C {iopin.sym} 0 360 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MLP1 l=17u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 280 150 0 0 {name=CL1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MLP2 l=17u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MLN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 580 150 0 0 {name=CL2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MHP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MHN1 l=51u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/cap_cmim.sym} 880 150 0 0 {name=CH1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MHP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MHN2 l=51u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/cap_cmim.sym} 1180 150 0 0 {name=CH2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -20 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 70 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 180 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -20 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -20 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 190 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -20 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 130 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -20 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -20 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 -20 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 100 0 0 {name=MD4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.435p ps=3.58u pd=3.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 190 0 0 {name=MD5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.435p ps=3.58u pd=3.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 280 0 0 {name=MD6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.435p ps=3.58u pd=3.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -20 0 0 {name=ME1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 130 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
N 220 0 220 -30 {}
N 220 -30 220 -100 {}
N 220 160 220 190 {}
N 220 190 220 360 {}
N 180 0 160 0 {}
N 160 0 160 80 {}
N 160 80 160 160 {}
N 160 160 180 160 {}
C {lab_pin.sym} 160 80 0 0 {name=l1 sig_type=std_logic lab=CLKIN1}
N 220 30 220 80 {}
N 220 80 220 130 {}
N 220 80 280 80 {}
N 280 80 280 120 {}
N 280 180 280 360 {}
C {lab_wire.sym} 260 80 0 0 {name=l2 sig_type=std_logic lab=LOW1}
N 520 0 520 -30 {}
N 520 -30 520 -100 {}
N 520 160 520 190 {}
N 520 190 520 360 {}
N 480 0 460 0 {}
N 460 0 460 80 {}
N 460 80 460 160 {}
N 460 160 480 160 {}
C {lab_pin.sym} 460 80 0 0 {name=l3 sig_type=std_logic lab=CLKIN2}
N 520 30 520 80 {}
N 520 80 520 130 {}
N 520 80 580 80 {}
N 580 80 580 120 {}
N 580 180 580 360 {}
C {lab_wire.sym} 560 80 0 0 {name=l4 sig_type=std_logic lab=LOW2}
N 820 0 820 -30 {}
N 820 -30 820 -100 {}
N 820 160 820 190 {}
N 820 190 820 360 {}
N 780 0 760 0 {}
N 760 0 760 80 {}
N 760 80 760 160 {}
N 760 160 780 160 {}
C {lab_pin.sym} 760 80 0 0 {name=l5 sig_type=std_logic lab=CLKIN1}
N 820 30 820 80 {}
N 820 80 820 130 {}
N 820 80 880 80 {}
N 880 80 880 120 {}
N 880 180 880 360 {}
C {lab_wire.sym} 860 80 0 0 {name=l6 sig_type=std_logic lab=HIGH1}
N 1120 0 1120 -30 {}
N 1120 -30 1120 -100 {}
N 1120 160 1120 190 {}
N 1120 190 1120 360 {}
N 1080 0 1060 0 {}
N 1060 0 1060 80 {}
N 1060 80 1060 160 {}
N 1060 160 1080 160 {}
C {lab_pin.sym} 1060 80 0 0 {name=l7 sig_type=std_logic lab=CLKIN2}
N 1120 30 1120 80 {}
N 1120 80 1120 130 {}
N 1120 80 1180 80 {}
N 1180 80 1180 120 {}
N 1180 180 1180 360 {}
C {lab_wire.sym} 1160 80 0 0 {name=l8 sig_type=std_logic lab=HIGH2}
N 1520 -20 1520 -50 {}
N 1520 -50 1520 -100 {}
N 1520 10 1520 40 {}
N 1520 70 1660 70 {}
C {lab_pin.sym} 1660 70 2 0 {name=l9 sig_type=std_logic lab=VIN}
N 1520 100 1520 130 {}
N 1520 130 1520 150 {}
N 1520 180 1520 210 {}
N 1520 210 1520 360 {}
N 1520 130 1900 130 {}
N 1900 130 1900 150 {}
N 1900 180 1900 210 {}
N 1900 210 1900 360 {}
C {lab_pin.sym} 1480 -20 0 0 {name=l10 sig_type=std_logic lab=LOW1}
C {lab_pin.sym} 1480 70 0 0 {name=l11 sig_type=std_logic lab=LOW2}
C {lab_pin.sym} 1480 180 0 0 {name=l12 sig_type=std_logic lab=LOW1}
C {lab_pin.sym} 1860 180 0 0 {name=l13 sig_type=std_logic lab=LOW2}
C {lab_wire.sym} 1700 130 0 0 {name=l14 sig_type=std_logic lab=CLEAR_LOW}
N 2220 -20 2220 -50 {}
N 2220 -50 2220 -100 {}
N 2540 -20 2540 -50 {}
N 2540 -50 2540 -100 {}
N 2220 10 2220 40 {}
N 2540 10 2540 40 {}
N 2220 40 2540 40 {}
N 2220 40 2220 70 {}
N 2220 100 2360 100 {}
C {lab_pin.sym} 2360 100 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 2220 130 2220 160 {}
N 2220 190 2220 220 {}
N 2220 220 2220 360 {}
C {lab_pin.sym} 2180 -20 0 0 {name=l16 sig_type=std_logic lab=HIGH1}
C {lab_pin.sym} 2500 -20 0 0 {name=l17 sig_type=std_logic lab=HIGH2}
C {lab_pin.sym} 2180 100 0 0 {name=l18 sig_type=std_logic lab=HIGH1}
C {lab_pin.sym} 2180 190 0 0 {name=l19 sig_type=std_logic lab=HIGH2}
C {lab_wire.sym} 2300 40 0 0 {name=l20 sig_type=std_logic lab=STUCK_HIGH}
N 2760 -20 2760 -50 {}
N 2760 -50 2760 -100 {}
N 2760 130 2760 160 {}
N 2760 160 2760 360 {}
N 2720 -20 2700 -20 {}
N 2700 -20 2700 40 {}
N 2700 40 2700 130 {}
N 2700 130 2720 130 {}
N 2540 40 2700 40 {}
N 2760 10 2760 55 {}
N 2760 55 2760 100 {}
N 2760 55 2840 55 {}
C {lab_wire.sym} 2800 55 0 0 {name=l21 sig_type=std_logic lab=CLEAR_HIGH}
N 3060 -20 3060 -50 {}
N 3060 -50 3060 -100 {}
N 3380 -20 3380 -50 {}
N 3380 -50 3380 -100 {}
N 3680 -20 3680 -50 {}
N 3680 -50 3680 -100 {}
N 3060 10 3060 40 {}
N 3380 10 3380 40 {}
N 3680 10 3680 40 {}
N 3060 40 3380 40 {}
N 3380 40 3680 40 {}
N 3060 40 3060 70 {}
N 3060 100 3200 100 {}
C {lab_pin.sym} 3200 100 2 0 {name=l22 sig_type=std_logic lab=VSS}
N 3060 130 3060 160 {}
N 3060 190 3200 190 {}
C {lab_pin.sym} 3200 190 2 0 {name=l23 sig_type=std_logic lab=VSS}
N 3060 220 3060 250 {}
N 3060 280 3060 310 {}
N 3060 310 3060 360 {}
C {lab_pin.sym} 3020 -20 0 0 {name=l24 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 3340 -20 0 0 {name=l25 sig_type=std_logic lab=CLEAR_LOW}
C {lab_pin.sym} 3640 -20 0 0 {name=l26 sig_type=std_logic lab=CLEAR_HIGH}
C {lab_pin.sym} 3020 100 0 0 {name=l27 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 3020 190 0 0 {name=l28 sig_type=std_logic lab=CLEAR_LOW}
C {lab_pin.sym} 3020 280 0 0 {name=l29 sig_type=std_logic lab=CLEAR_HIGH}
C {lab_wire.sym} 3500 40 0 0 {name=l30 sig_type=std_logic lab=RESET_B}
N 3900 -20 3900 -50 {}
N 3900 -50 3900 -100 {}
N 3900 130 3900 160 {}
N 3900 160 3900 360 {}
N 3860 -20 3840 -20 {}
N 3840 -20 3840 40 {}
N 3840 40 3840 130 {}
N 3840 130 3860 130 {}
N 3680 40 3840 40 {}
N 3900 10 3900 55 {}
N 3900 55 3900 100 {}
N 3900 55 4020 55 {}
N 0 -100 220 -100 {}
N 220 -100 520 -100 {}
N 520 -100 820 -100 {}
N 820 -100 1120 -100 {}
N 1120 -100 1520 -100 {}
N 1520 -100 2220 -100 {}
N 2220 -100 2540 -100 {}
N 2540 -100 2760 -100 {}
N 2760 -100 3060 -100 {}
N 3060 -100 3380 -100 {}
N 3380 -100 3680 -100 {}
N 3680 -100 3900 -100 {}
N 0 360 220 360 {}
N 220 360 280 360 {}
N 280 360 520 360 {}
N 520 360 580 360 {}
N 580 360 820 360 {}
N 820 360 880 360 {}
N 880 360 1120 360 {}
N 1120 360 1180 360 {}
N 1180 360 1520 360 {}
N 1520 360 1900 360 {}
N 1900 360 2220 360 {}
N 2220 360 2760 360 {}
N 2760 360 3060 360 {}
N 3060 360 3900 360 {}
T {Clock-loss detector} 0 -200 0 0 0.4 0.4 {}
T {clock stuck low: the weak
0.15/17 PMOS charges LOW
past the NOR threshold in
5 to 7 missed cycles} 150 400 0 0 0.2 0.2 {}
T {clock stuck high: the weak
0.15/51 NMOS takes HIGH below
the NAND threshold in
5 to 7 missed cycles} 750 400 0 0 0.2 0.2 {}
T {6x6 um MIM, about ten
times the wiring here} 290 200 0 0 0.2 0.2 {}
T {A running clock resets each timer every
half cycle, so LOW stays under 0.08 V
and HIGH above VIN - 0.4 V} 150 530 0 0 0.2 0.2 {}
T {any clock stuck low} 1500 400 0 0 0.2 0.2 {}
T {any clock stuck high} 2200 400 0 0 0.2 0.2 {}
T {joins RST_N, so a lost
clock resets the logic,
which parks the pump and
pulls VPUMP to VIN} 3040 420 0 0 0.2 0.2 {}
T {into the logic's
reset pin} 3930 80 0 0 0.2 0.2 {}
