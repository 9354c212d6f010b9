v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 440 0 0 {name=p1 lab=CLKIN1}
C {ipin.sym} 0 480 0 0 {name=p2 lab=CLKIN2}
C {ipin.sym} 0 520 0 0 {name=p3 lab=RST_N}
C {opin.sym} 7400 130 0 0 {name=p4 lab=RST_LOGIC_N}
C {iopin.sym} 0 -100 0 1 {name=p5 lab=VIN}
C {iopin.sym} 0 360 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MS11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 90 0 0 {name=MS12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MS13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 270 0 0 {name=MS14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 60 0 0 {name=MS15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 180 0 0 {name=MS16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 220 90 2 0 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 180 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 135 0 0 {name=l3 sig_type=std_logic lab=CLKIN1}
C {lab_pin.sym} 360 90 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 60 2 0 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 360 150 2 0 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 180 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 220 45 0 0 {name=l10 sig_type=std_logic lab=SP1}
C {lab_wire.sym} 220 225 0 0 {name=l11 sig_type=std_logic lab=SN1}
C {lab_wire.sym} 460 135 0 0 {name=l12 sig_type=std_logic lab=CLK1_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=MS17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 210 0 0 {name=MS18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 660 135 2 0 {name=l14 sig_type=std_logic lab=CLK1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MS21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 90 0 0 {name=MS22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MS23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 270 0 0 {name=MS24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MS25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=MS26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 920 90 2 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 180 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 135 0 0 {name=l17 sig_type=std_logic lab=CLKIN2}
C {lab_pin.sym} 1060 90 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 60 2 0 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1060 150 2 0 {name=l20 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1080 180 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 45 0 0 {name=l24 sig_type=std_logic lab=SP2}
C {lab_wire.sym} 920 225 0 0 {name=l25 sig_type=std_logic lab=SN2}
C {lab_wire.sym} 1160 135 0 0 {name=l26 sig_type=std_logic lab=CLK2_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=MS27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 210 0 0 {name=MS28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 1360 135 2 0 {name=l28 sig_type=std_logic lab=CLK2}
N 220 -30 220 0 {}
N 220 -100 220 -30 {}
N 220 30 220 45 {}
N 220 45 220 60 {}
N 220 120 220 135 {}
N 220 135 220 150 {}
N 220 210 220 225 {}
N 220 225 220 240 {}
N 220 270 220 300 {}
N 220 300 220 360 {}
N 180 0 180 90 {}
N 180 90 180 135 {}
N 180 135 180 180 {}
N 180 180 180 270 {}
N 160 135 180 135 {}
N 220 45 360 45 {}
N 360 30 360 45 {}
N 360 60 380 60 {}
N 220 225 360 225 {}
N 360 210 360 225 {}
N 360 180 380 180 {}
N 220 135 320 135 {}
N 320 135 440 135 {}
N 320 60 320 135 {}
N 320 135 320 180 {}
N 580 30 580 60 {}
N 580 -100 580 30 {}
N 580 90 580 135 {}
N 580 135 580 180 {}
N 580 210 580 240 {}
N 580 240 580 360 {}
N 540 60 540 135 {}
N 540 135 540 210 {}
N 520 135 540 135 {}
N 440 135 520 135 {}
N 580 135 660 135 {}
N 920 -30 920 0 {}
N 920 -100 920 -30 {}
N 920 30 920 45 {}
N 920 45 920 60 {}
N 920 120 920 135 {}
N 920 135 920 150 {}
N 920 210 920 225 {}
N 920 225 920 240 {}
N 920 270 920 300 {}
N 920 300 920 360 {}
N 880 0 880 90 {}
N 880 90 880 135 {}
N 880 135 880 180 {}
N 880 180 880 270 {}
N 860 135 880 135 {}
N 920 45 1060 45 {}
N 1060 30 1060 45 {}
N 1060 60 1080 60 {}
N 920 225 1060 225 {}
N 1060 210 1060 225 {}
N 1060 180 1080 180 {}
N 920 135 1020 135 {}
N 1020 135 1140 135 {}
N 1020 60 1020 135 {}
N 1020 135 1020 180 {}
N 1280 30 1280 60 {}
N 1280 -100 1280 30 {}
N 1280 90 1280 135 {}
N 1280 135 1280 180 {}
N 1280 210 1280 240 {}
N 1280 240 1280 360 {}
N 1240 60 1240 135 {}
N 1240 135 1240 210 {}
N 1220 135 1240 135 {}
N 1140 135 1220 135 {}
N 1280 135 1360 135 {}
T {Clock-loss detector} 0 -200 0 0 0.4 0.4 {}
T {Schmitt inputs: a clock parked
anywhere between the rails still
gives a full-swing level. Minimum
0.15/0.13 devices, because longer
stacks let the clock edges kick
the inner nodes past the rails;
the feedback gives about 0.35 V
of hysteresis} 150 400 0 0 0.2 0.2 {}
T {restores
the clock} 520 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MR l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.29p ps=3.74u pd=1.16u}
C {sg13g2_pr/rppd.sym} 1620 200 0 0 {name=RREF w=0.5e-6 l=1790e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=920k}
C {lab_pin.sym} 1660 80 2 0 {name=l101 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MBP l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MBN l=1u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.145p ps=3.16u pd=0.58u}
C {lab_pin.sym} 1780 0 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1860 120 2 0 {name=l103 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=MLP1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 160 0 0 {name=MLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 2230 150 0 0 {name=CL1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 0 0 0 {name=l104 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 160 0 0 {name=l105 sig_type=std_logic lab=CLK1}
C {lab_wire.sym} 2080 80 0 0 {name=l106 sig_type=std_logic lab=LOW1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MLR1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MLS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2460 80 2 0 {name=l107 sig_type=std_logic lab=OK_LOW1}
C {lab_pin.sym} 2380 240 0 0 {name=l108 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MLP2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MLN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 2790 150 0 0 {name=CL2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l109 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2580 160 0 0 {name=l110 sig_type=std_logic lab=CLK2}
C {lab_wire.sym} 2640 80 0 0 {name=l111 sig_type=std_logic lab=LOW2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 0 0 0 {name=MLR2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 160 0 0 {name=MLS2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3020 80 2 0 {name=l112 sig_type=std_logic lab=OK_LOW2}
C {lab_pin.sym} 2940 240 0 0 {name=l113 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 0 0 0 {name=MHP1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 160 0 0 {name=MHN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 3350 150 0 0 {name=CH1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3140 0 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3140 160 0 0 {name=l115 sig_type=std_logic lab=CLK1_B}
C {lab_wire.sym} 3200 80 0 0 {name=l116 sig_type=std_logic lab=HIGH1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 0 0 0 {name=MHR1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 160 0 0 {name=MHS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3580 80 2 0 {name=l117 sig_type=std_logic lab=OK_HIGH1}
C {lab_pin.sym} 3500 240 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 0 0 0 {name=MHP2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 160 0 0 {name=MHN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 3910 150 0 0 {name=CH2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 0 0 0 {name=l119 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3700 160 0 0 {name=l120 sig_type=std_logic lab=CLK2_B}
C {lab_wire.sym} 3760 80 0 0 {name=l121 sig_type=std_logic lab=HIGH2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 0 0 0 {name=MHR2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 160 0 0 {name=MHS2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4140 80 2 0 {name=l122 sig_type=std_logic lab=OK_HIGH2}
C {lab_pin.sym} 4060 240 0 0 {name=l123 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -30 0 0 {name=MD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 4380 -30 0 0 {name=l124 sig_type=std_logic lab=OK_LOW1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 -30 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 4660 -30 0 0 {name=l125 sig_type=std_logic lab=OK_LOW2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 -30 0 0 {name=MD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 4940 -30 0 0 {name=l126 sig_type=std_logic lab=OK_HIGH1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 -30 0 0 {name=MD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 5220 -30 0 0 {name=l127 sig_type=std_logic lab=OK_HIGH2}
C {lab_pin.sym} 5340 20 2 0 {name=l128 sig_type=std_logic lab=LOST}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 70 0 0 {name=MD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 4380 70 0 0 {name=l129 sig_type=std_logic lab=OK_LOW1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 150 0 0 {name=MD6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 4380 150 0 0 {name=l130 sig_type=std_logic lab=OK_LOW2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 230 0 0 {name=MD7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 4380 230 0 0 {name=l131 sig_type=std_logic lab=OK_HIGH1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 310 0 0 {name=MD8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 4380 310 0 0 {name=l132 sig_type=std_logic lab=OK_HIGH2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 60 0 0 {name=MF1 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 210 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/cap_cmim.sym} 5600 200 0 0 {name=CF model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5460 135 0 0 {name=l62 sig_type=std_logic lab=LOST}
C {lab_wire.sym} 5720 135 0 0 {name=l63 sig_type=std_logic lab=HELD_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 0 0 0 {name=MG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 90 0 0 {name=MG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 180 0 0 {name=MG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 270 0 0 {name=MG4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 6040 60 0 0 {name=MG5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 180 0 0 {name=MG6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 5920 90 2 0 {name=l64 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 5920 180 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6060 90 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6080 60 2 0 {name=l68 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 6060 150 2 0 {name=l69 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 6080 180 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 60 0 0 {name=l71 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 6020 180 0 0 {name=l72 sig_type=std_logic lab=HELD}
C {lab_wire.sym} 5920 45 0 0 {name=l73 sig_type=std_logic lab=SP3}
C {lab_wire.sym} 5920 225 0 0 {name=l74 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 6140 135 2 0 {name=l75 sig_type=std_logic lab=HELD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6380 60 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 6380 210 0 0 {name=MH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 6340 135 0 0 {name=l76 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 6480 135 2 0 {name=l77 sig_type=std_logic lab=RST_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -20 0 0 {name=ME1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 70 0 0 {name=ME2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 180 0 0 {name=ME3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 180 0 0 {name=ME4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_wire.sym} 6820 25 0 0 {name=l78 sig_type=std_logic lab=OUT_M}
C {lab_pin.sym} 6900 70 2 0 {name=l79 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 6780 -20 0 0 {name=l80 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 6780 70 0 0 {name=l81 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 6780 180 0 0 {name=l82 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 6980 180 0 0 {name=l83 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 7100 130 2 0 {name=l84 sig_type=std_logic lab=RST_LOGIC_N}
N 5520 30 5520 60 {}
N 5520 -100 5520 30 {}
N 5520 90 5520 135 {}
N 5520 135 5520 180 {}
N 5520 210 5520 240 {}
N 5520 240 5520 360 {}
N 5480 60 5480 135 {}
N 5480 135 5480 210 {}
N 5460 135 5480 135 {}
N 5520 135 5600 135 {}
N 5600 135 5600 170 {}
N 5600 230 5600 360 {}
N 5600 135 5700 135 {}
N 5920 -30 5920 0 {}
N 5920 -100 5920 -30 {}
N 5920 30 5920 45 {}
N 5920 45 5920 60 {}
N 5920 120 5920 135 {}
N 5920 135 5920 150 {}
N 5920 210 5920 225 {}
N 5920 225 5920 240 {}
N 5920 270 5920 300 {}
N 5920 300 5920 360 {}
N 5880 0 5880 90 {}
N 5880 90 5880 135 {}
N 5880 135 5880 180 {}
N 5880 180 5880 270 {}
N 5860 135 5880 135 {}
N 5700 135 5860 135 {}
N 5920 45 6060 45 {}
N 6060 30 6060 45 {}
N 6060 60 6080 60 {}
N 5920 225 6060 225 {}
N 6060 210 6060 225 {}
N 6060 180 6080 180 {}
N 5920 135 6140 135 {}
N 6400 30 6400 60 {}
N 6400 -100 6400 30 {}
N 6400 90 6400 135 {}
N 6400 135 6400 180 {}
N 6400 210 6400 240 {}
N 6400 240 6400 360 {}
N 6360 60 6360 135 {}
N 6360 135 6360 210 {}
N 6340 135 6360 135 {}
N 6400 135 6480 135 {}
N 6820 -50 6820 -20 {}
N 6820 -100 6820 -50 {}
N 6820 10 6820 25 {}
N 6820 25 6820 40 {}
N 6820 70 6900 70 {}
N 6820 100 6820 130 {}
N 6820 130 6820 150 {}
N 6820 180 6820 210 {}
N 6820 210 6820 360 {}
N 6820 130 7020 130 {}
N 7020 130 7020 150 {}
N 7020 180 7020 210 {}
N 7020 210 7020 360 {}
N 7020 130 7100 130 {}
N 7100 130 7400 130 {}
T {hold: the 1/0.13 NMOS empties HELD_B
at once, and the 0.15/6 PMOS refills the
6x6 um MIM only after LOST falls, so a
fired reset lasts at least the time to
cross the Schmitt's band, over 20 ns} 5460 400 0 0 0.2 0.2 {}
T {0.6 um feedback
widens the band} 5780 318 0 0 0.2 0.2 {}
T {joins RST_N, so a lost
clock resets the logic,
which parks the pump and
pulls VPUMP to VIN} 6360 400 0 0 0.2 0.2 {}
T {into the logic's
reset pin} 7060 260 0 0 0.2 0.2 {}
N 1620 -100 1620 -30 {}
N 1620 -30 1620 0 {}
N 1620 30 1620 80 {}
N 1620 80 1620 170 {}
N 1580 0 1580 80 {}
N 1580 80 1620 80 {}
N 1620 230 1620 360 {}
N 1620 80 1660 80 {}
N 1820 -100 1820 -30 {}
N 1820 -30 1820 0 {}
N 1820 30 1820 120 {}
N 1820 120 1820 170 {}
N 1780 200 1780 120 {}
N 1780 120 1820 120 {}
N 1820 200 1820 230 {}
N 1820 230 1820 360 {}
N 1820 120 1860 120 {}
N 2060 -100 2060 -30 {}
N 2060 -30 2060 0 {}
N 2060 30 2060 80 {}
N 2060 80 2060 130 {}
N 2060 160 2060 190 {}
N 2060 190 2060 360 {}
N 2060 80 2230 80 {}
N 2230 80 2230 120 {}
N 2230 180 2230 360 {}
N 2230 80 2380 80 {}
N 2380 80 2380 0 {}
N 2420 -100 2420 -30 {}
N 2420 -30 2420 0 {}
N 2420 30 2420 80 {}
N 2420 80 2420 130 {}
N 2420 160 2420 190 {}
N 2420 190 2420 360 {}
N 2420 80 2460 80 {}
N 2380 160 2380 240 {}
N 2620 -100 2620 -30 {}
N 2620 -30 2620 0 {}
N 2620 30 2620 80 {}
N 2620 80 2620 130 {}
N 2620 160 2620 190 {}
N 2620 190 2620 360 {}
N 2620 80 2790 80 {}
N 2790 80 2790 120 {}
N 2790 180 2790 360 {}
N 2790 80 2940 80 {}
N 2940 80 2940 0 {}
N 2980 -100 2980 -30 {}
N 2980 -30 2980 0 {}
N 2980 30 2980 80 {}
N 2980 80 2980 130 {}
N 2980 160 2980 190 {}
N 2980 190 2980 360 {}
N 2980 80 3020 80 {}
N 2940 160 2940 240 {}
N 3180 -100 3180 -30 {}
N 3180 -30 3180 0 {}
N 3180 30 3180 80 {}
N 3180 80 3180 130 {}
N 3180 160 3180 190 {}
N 3180 190 3180 360 {}
N 3180 80 3350 80 {}
N 3350 80 3350 120 {}
N 3350 180 3350 360 {}
N 3350 80 3500 80 {}
N 3500 80 3500 0 {}
N 3540 -100 3540 -30 {}
N 3540 -30 3540 0 {}
N 3540 30 3540 80 {}
N 3540 80 3540 130 {}
N 3540 160 3540 190 {}
N 3540 190 3540 360 {}
N 3540 80 3580 80 {}
N 3500 160 3500 240 {}
N 3740 -100 3740 -30 {}
N 3740 -30 3740 0 {}
N 3740 30 3740 80 {}
N 3740 80 3740 130 {}
N 3740 160 3740 190 {}
N 3740 190 3740 360 {}
N 3740 80 3910 80 {}
N 3910 80 3910 120 {}
N 3910 180 3910 360 {}
N 3910 80 4060 80 {}
N 4060 80 4060 0 {}
N 4100 -100 4100 -30 {}
N 4100 -30 4100 0 {}
N 4100 30 4100 80 {}
N 4100 80 4100 130 {}
N 4100 160 4100 190 {}
N 4100 190 4100 360 {}
N 4100 80 4140 80 {}
N 4060 160 4060 240 {}
N 4420 -100 4420 -60 {}
N 4420 -60 4420 -30 {}
N 4420 0 4420 20 {}
N 4700 -100 4700 -60 {}
N 4700 -60 4700 -30 {}
N 4700 0 4700 20 {}
N 4980 -100 4980 -60 {}
N 4980 -60 4980 -30 {}
N 4980 0 4980 20 {}
N 5260 -100 5260 -60 {}
N 5260 -60 5260 -30 {}
N 5260 0 5260 20 {}
N 4420 20 4700 20 {}
N 4700 20 4980 20 {}
N 4980 20 5260 20 {}
N 5260 20 5340 20 {}
N 4420 70 4570 70 {}
N 4420 150 4570 150 {}
N 4420 230 4570 230 {}
N 4420 310 4570 310 {}
N 4570 70 4570 150 {}
N 4570 150 4570 230 {}
N 4570 230 4570 310 {}
N 4570 310 4570 360 {}
N 4420 20 4420 40 {}
N 4420 100 4420 120 {}
N 4420 180 4420 200 {}
N 4420 260 4420 280 {}
N 4420 340 4420 360 {}
N 0 -100 220 -100 {}
N 220 -100 580 -100 {}
N 580 -100 920 -100 {}
N 920 -100 1280 -100 {}
N 1280 -100 1620 -100 {}
N 1620 -100 1820 -100 {}
N 1820 -100 2060 -100 {}
N 2060 -100 2420 -100 {}
N 2420 -100 2620 -100 {}
N 2620 -100 2980 -100 {}
N 2980 -100 3180 -100 {}
N 3180 -100 3540 -100 {}
N 3540 -100 3740 -100 {}
N 3740 -100 4100 -100 {}
N 4100 -100 4420 -100 {}
N 4420 -100 4700 -100 {}
N 4700 -100 4980 -100 {}
N 4980 -100 5260 -100 {}
N 5260 -100 5520 -100 {}
N 5520 -100 5920 -100 {}
N 5920 -100 6400 -100 {}
N 6400 -100 6820 -100 {}
N 0 360 220 360 {}
N 220 360 580 360 {}
N 580 360 920 360 {}
N 920 360 1280 360 {}
N 1280 360 1620 360 {}
N 1620 360 1820 360 {}
N 1820 360 2060 360 {}
N 2060 360 2230 360 {}
N 2230 360 2420 360 {}
N 2420 360 2620 360 {}
N 2620 360 2790 360 {}
N 2790 360 2980 360 {}
N 2980 360 3180 360 {}
N 3180 360 3350 360 {}
N 3350 360 3540 360 {}
N 3540 360 3740 360 {}
N 3740 360 3910 360 {}
N 3910 360 4100 360 {}
N 4100 360 4420 360 {}
N 4420 360 4570 360 {}
N 4570 360 5520 360 {}
N 5520 360 5600 360 {}
N 5600 360 5920 360 {}
N 5920 360 6400 360 {}
N 6400 360 6820 360 {}
N 6820 360 7020 360 {}
T {reference: the 0.92 Mohm rppd sets
I = (VIN - Vsg)/R through four fingers
of the timer PMOS. rppd, because its
tempco is 170 ppm/K against rhigh's
-2300 ppm/K (3540 squares)} 1540 400 0 0 0.2 0.2 {}
T {half a timer's
current, to bias
the sinks} 1860 260 0 0 0.2 0.2 {}
T {timer: one finger of MR charges the 3.5x3.5 um MIM with I/4,
and the 0.5/0.13 NMOS clears it in each half cycle at the other
level. The read PMOS matches MR, so it turns off when the timer
has climbed VIN - Vsg, the voltage across the resistor, and the
time to trip is about 4RC whatever VIN, process and temperature} 2040 400 0 0 0.2 0.2 {}
T {sink: half the read
PMOS's current at trip} 2440 280 0 0 0.2 0.2 {}
T {LOST: any timer past its trip.
Small gates, so that the weak
sinks pull their inputs down fast} 4400 400 0 0 0.2 0.2 {}
