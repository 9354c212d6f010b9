v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 440 0 0 {name=p1 lab=CLKIN1}
C {ipin.sym} 0 480 0 0 {name=p2 lab=CLKIN2}
C {ipin.sym} 0 520 0 0 {name=p3 lab=RST_N}
C {opin.sym} 8080 130 0 0 {name=p4 lab=RST_LOGIC_N}
C {iopin.sym} 0 -100 0 1 {name=p5 lab=VIN}
C {iopin.sym} 0 360 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MS11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 90 0 0 {name=MS12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 180 0 0 {name=MS13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 270 0 0 {name=MS14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 60 0 0 {name=MS15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 180 0 0 {name=MS16 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 460 90 2 0 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 460 180 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 135 0 0 {name=l3 sig_type=std_logic lab=CLKIN1}
C {lab_pin.sym} 600 90 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 60 2 0 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 600 150 2 0 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 180 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 460 45 0 0 {name=l10 sig_type=std_logic lab=SP1}
C {lab_wire.sym} 460 225 0 0 {name=l11 sig_type=std_logic lab=SN1}
C {lab_wire.sym} 700 135 0 0 {name=l12 sig_type=std_logic lab=CLK1_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=MS17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 210 0 0 {name=MS18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 1000 135 2 0 {name=l14 sig_type=std_logic lab=CLK1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MS21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 90 0 0 {name=MS22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 180 0 0 {name=MS23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 270 0 0 {name=MS24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 60 0 0 {name=MS25 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 180 0 0 {name=MS26 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 1500 90 2 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1500 180 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 135 0 0 {name=l17 sig_type=std_logic lab=CLKIN2}
C {lab_pin.sym} 1640 90 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 60 2 0 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1640 150 2 0 {name=l20 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1660 180 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1500 45 0 0 {name=l24 sig_type=std_logic lab=SP2}
C {lab_wire.sym} 1500 225 0 0 {name=l25 sig_type=std_logic lab=SN2}
C {lab_wire.sym} 1740 135 0 0 {name=l26 sig_type=std_logic lab=CLK2_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 60 0 0 {name=MS27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 210 0 0 {name=MS28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 2040 135 2 0 {name=l28 sig_type=std_logic lab=CLK2}
N 460 -30 460 0 {}
N 460 -100 460 -30 {}
N 460 30 460 45 {}
N 460 45 460 60 {}
N 460 120 460 135 {}
N 460 135 460 150 {}
N 460 210 460 225 {}
N 460 225 460 240 {}
N 460 270 460 300 {}
N 460 300 460 360 {}
N 420 0 420 90 {}
N 420 90 420 135 {}
N 420 135 420 180 {}
N 420 180 420 270 {}
N 120 135 170 135 {}
N 230 135 300 135 {}
N 300 135 420 135 {}
N 300 135 300 170 {}
N 300 230 300 360 {}
N 460 45 600 45 {}
N 600 30 600 45 {}
N 600 60 620 60 {}
N 460 225 600 225 {}
N 600 210 600 225 {}
N 600 180 620 180 {}
N 460 135 560 135 {}
N 560 135 680 135 {}
N 560 60 560 135 {}
N 560 135 560 180 {}
N 920 30 920 60 {}
N 920 -100 920 30 {}
N 920 90 920 135 {}
N 920 135 920 180 {}
N 920 210 920 240 {}
N 920 240 920 360 {}
N 880 60 880 135 {}
N 880 135 880 210 {}
N 860 135 880 135 {}
N 680 135 860 135 {}
N 920 135 1000 135 {}
N 1500 -30 1500 0 {}
N 1500 -100 1500 -30 {}
N 1500 30 1500 45 {}
N 1500 45 1500 60 {}
N 1500 120 1500 135 {}
N 1500 135 1500 150 {}
N 1500 210 1500 225 {}
N 1500 225 1500 240 {}
N 1500 270 1500 300 {}
N 1500 300 1500 360 {}
N 1460 0 1460 90 {}
N 1460 90 1460 135 {}
N 1460 135 1460 180 {}
N 1460 180 1460 270 {}
N 1140 135 1190 135 {}
N 1250 135 1320 135 {}
N 1320 135 1460 135 {}
N 1320 135 1320 170 {}
N 1320 230 1320 360 {}
N 1500 45 1640 45 {}
N 1640 30 1640 45 {}
N 1640 60 1660 60 {}
N 1500 225 1640 225 {}
N 1640 210 1640 225 {}
N 1640 180 1660 180 {}
N 1500 135 1600 135 {}
N 1600 135 1720 135 {}
N 1600 60 1600 135 {}
N 1600 135 1600 180 {}
N 1960 30 1960 60 {}
N 1960 -100 1960 30 {}
N 1960 90 1960 135 {}
N 1960 135 1960 180 {}
N 1960 210 1960 240 {}
N 1960 240 1960 360 {}
N 1920 60 1920 135 {}
N 1920 135 1920 210 {}
N 1900 135 1920 135 {}
N 1720 135 1900 135 {}
N 1960 135 2040 135 {}
T {Clock-loss detector} 0 -200 0 0 0.4 0.4 {}
T {Schmitt inputs: a clock parked
anywhere between the rails still
gives a full-swing level. Minimum
0.15/0.13 stacks, because longer
ones let the clock edges kick the
inner nodes past the rails. The
0.15/1 feedback keeps the band
narrow, so the trigger flips before
its stack turns off and SP1, SN1
stay inside the rails} 390 400 0 0 0.2 0.2 {}
T {restores
the clock} 860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 0 0 0 {name=MR l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.29p ps=3.74u pd=1.16u}
C {sg13g2_pr/rppd.sym} 2300 200 0 0 {name=RREF w=0.5e-6 l=1790e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=920k}
C {lab_pin.sym} 2340 80 2 0 {name=l101 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 0 0 0 {name=MBP l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 200 0 0 {name=MBN l=1u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.145p ps=3.16u pd=0.58u}
C {lab_pin.sym} 2460 0 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2540 120 2 0 {name=l103 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MLP1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 160 0 0 {name=MLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 2910 150 0 0 {name=CL1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 0 0 0 {name=l104 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2700 160 0 0 {name=l105 sig_type=std_logic lab=CLK1}
C {lab_wire.sym} 2760 80 0 0 {name=l106 sig_type=std_logic lab=LOW1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 0 0 0 {name=MLR1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 160 0 0 {name=MLS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3140 80 2 0 {name=l107 sig_type=std_logic lab=OK_LOW1}
C {lab_pin.sym} 3060 240 0 0 {name=l108 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 0 0 0 {name=MLP2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 160 0 0 {name=MLN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 3470 150 0 0 {name=CL2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3260 0 0 0 {name=l109 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3260 160 0 0 {name=l110 sig_type=std_logic lab=CLK2}
C {lab_wire.sym} 3320 80 0 0 {name=l111 sig_type=std_logic lab=LOW2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MLR2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 160 0 0 {name=MLS2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3700 80 2 0 {name=l112 sig_type=std_logic lab=OK_LOW2}
C {lab_pin.sym} 3620 240 0 0 {name=l113 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MHP1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 160 0 0 {name=MHN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 4030 150 0 0 {name=CH1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3820 0 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3820 160 0 0 {name=l115 sig_type=std_logic lab=CLK1_B}
C {lab_wire.sym} 3880 80 0 0 {name=l116 sig_type=std_logic lab=HIGH1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MHR1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 160 0 0 {name=MHS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4260 80 2 0 {name=l117 sig_type=std_logic lab=OK_HIGH1}
C {lab_pin.sym} 4180 240 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MHP2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 160 0 0 {name=MHN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 4590 150 0 0 {name=CH2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4380 0 0 0 {name=l119 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4380 160 0 0 {name=l120 sig_type=std_logic lab=CLK2_B}
C {lab_wire.sym} 4440 80 0 0 {name=l121 sig_type=std_logic lab=HIGH2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 0 0 0 {name=MHR2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 160 0 0 {name=MHS2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 4820 80 2 0 {name=l122 sig_type=std_logic lab=OK_HIGH2}
C {lab_pin.sym} 4740 240 0 0 {name=l123 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 -30 0 0 {name=MD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 5060 -30 0 0 {name=l124 sig_type=std_logic lab=OK_LOW1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5360 -30 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 5340 -30 0 0 {name=l125 sig_type=std_logic lab=OK_LOW2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5640 -30 0 0 {name=MD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 5620 -30 0 0 {name=l126 sig_type=std_logic lab=OK_HIGH1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5920 -30 0 0 {name=MD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 5900 -30 0 0 {name=l127 sig_type=std_logic lab=OK_HIGH2}
C {lab_pin.sym} 6020 20 2 0 {name=l128 sig_type=std_logic lab=LOST}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 70 0 0 {name=MD5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 5060 70 0 0 {name=l129 sig_type=std_logic lab=OK_LOW1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 150 0 0 {name=MD6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 5060 150 0 0 {name=l130 sig_type=std_logic lab=OK_LOW2}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 230 0 0 {name=MD7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 5060 230 0 0 {name=l131 sig_type=std_logic lab=OK_HIGH1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 310 0 0 {name=MD8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 5060 310 0 0 {name=l132 sig_type=std_logic lab=OK_HIGH2}
C {sg13g2_pr/sg13_lv_pmos.sym} 6180 60 0 0 {name=MF1 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 6180 210 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/cap_cmim.sym} 6280 200 0 0 {name=CF model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6140 135 0 0 {name=l62 sig_type=std_logic lab=LOST}
C {lab_wire.sym} 6400 135 0 0 {name=l63 sig_type=std_logic lab=HELD_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 6580 0 0 0 {name=MG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 6580 90 0 0 {name=MG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 6580 180 0 0 {name=MG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 6580 270 0 0 {name=MG4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 60 0 0 {name=MG5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 6720 180 0 0 {name=MG6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 6600 90 2 0 {name=l64 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 6600 180 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6740 90 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6760 60 2 0 {name=l68 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 6740 150 2 0 {name=l69 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 6760 180 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6700 60 0 0 {name=l71 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 6700 180 0 0 {name=l72 sig_type=std_logic lab=HELD}
C {lab_wire.sym} 6600 45 0 0 {name=l73 sig_type=std_logic lab=SP3}
C {lab_wire.sym} 6600 225 0 0 {name=l74 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 6820 135 2 0 {name=l75 sig_type=std_logic lab=HELD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7060 60 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 7060 210 0 0 {name=MH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 7020 135 0 0 {name=l76 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 7160 135 2 0 {name=l77 sig_type=std_logic lab=RST_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 7480 -20 0 0 {name=ME1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 7480 70 0 0 {name=ME2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 7480 180 0 0 {name=ME3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 7680 180 0 0 {name=ME4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_wire.sym} 7500 25 0 0 {name=l78 sig_type=std_logic lab=OUT_M}
C {lab_pin.sym} 7580 70 2 0 {name=l79 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 7460 -20 0 0 {name=l80 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 7460 70 0 0 {name=l81 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 7460 180 0 0 {name=l82 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 7660 180 0 0 {name=l83 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 7780 130 2 0 {name=l84 sig_type=std_logic lab=RST_LOGIC_N}
N 6200 30 6200 60 {}
N 6200 -100 6200 30 {}
N 6200 90 6200 135 {}
N 6200 135 6200 180 {}
N 6200 210 6200 240 {}
N 6200 240 6200 360 {}
N 6160 60 6160 135 {}
N 6160 135 6160 210 {}
N 6140 135 6160 135 {}
N 6200 135 6280 135 {}
N 6280 135 6280 170 {}
N 6280 230 6280 360 {}
N 6280 135 6380 135 {}
N 6600 -30 6600 0 {}
N 6600 -100 6600 -30 {}
N 6600 30 6600 45 {}
N 6600 45 6600 60 {}
N 6600 120 6600 135 {}
N 6600 135 6600 150 {}
N 6600 210 6600 225 {}
N 6600 225 6600 240 {}
N 6600 270 6600 300 {}
N 6600 300 6600 360 {}
N 6560 0 6560 90 {}
N 6560 90 6560 135 {}
N 6560 135 6560 180 {}
N 6560 180 6560 270 {}
N 6540 135 6560 135 {}
N 6380 135 6540 135 {}
N 6600 45 6740 45 {}
N 6740 30 6740 45 {}
N 6740 60 6760 60 {}
N 6600 225 6740 225 {}
N 6740 210 6740 225 {}
N 6740 180 6760 180 {}
N 6600 135 6820 135 {}
N 7080 30 7080 60 {}
N 7080 -100 7080 30 {}
N 7080 90 7080 135 {}
N 7080 135 7080 180 {}
N 7080 210 7080 240 {}
N 7080 240 7080 360 {}
N 7040 60 7040 135 {}
N 7040 135 7040 210 {}
N 7020 135 7040 135 {}
N 7080 135 7160 135 {}
N 7500 -50 7500 -20 {}
N 7500 -100 7500 -50 {}
N 7500 10 7500 25 {}
N 7500 25 7500 40 {}
N 7500 70 7580 70 {}
N 7500 100 7500 130 {}
N 7500 130 7500 150 {}
N 7500 180 7500 210 {}
N 7500 210 7500 360 {}
N 7500 130 7700 130 {}
N 7700 130 7700 150 {}
N 7700 180 7700 210 {}
N 7700 210 7700 360 {}
N 7700 130 7780 130 {}
N 7780 130 8080 130 {}
T {hold: the 1/0.13 NMOS empties HELD_B
at once, and the 0.15/6 PMOS refills the
6x6 um MIM only after LOST falls, so a
fired reset lasts at least the time to
cross the Schmitt's band, over 20 ns} 6140 400 0 0 0.2 0.2 {}
T {0.6 um feedback
widens the band} 6460 318 0 0 0.2 0.2 {}
T {joins RST_N, so a lost
clock resets the logic,
which parks the pump and
pulls VPUMP to VIN} 7040 400 0 0 0.2 0.2 {}
T {into the logic's
reset pin} 7740 260 0 0 0.2 0.2 {}
N 2300 -100 2300 -30 {}
N 2300 -30 2300 0 {}
N 2300 30 2300 80 {}
N 2300 80 2300 170 {}
N 2260 0 2260 80 {}
N 2260 80 2300 80 {}
N 2300 230 2300 360 {}
N 2300 80 2340 80 {}
N 2500 -100 2500 -30 {}
N 2500 -30 2500 0 {}
N 2500 30 2500 120 {}
N 2500 120 2500 170 {}
N 2460 200 2460 120 {}
N 2460 120 2500 120 {}
N 2500 200 2500 230 {}
N 2500 230 2500 360 {}
N 2500 120 2540 120 {}
N 2740 -100 2740 -30 {}
N 2740 -30 2740 0 {}
N 2740 30 2740 80 {}
N 2740 80 2740 130 {}
N 2740 160 2740 190 {}
N 2740 190 2740 360 {}
N 2740 80 2910 80 {}
N 2910 80 2910 120 {}
N 2910 180 2910 360 {}
N 2910 80 3060 80 {}
N 3060 80 3060 0 {}
N 3100 -100 3100 -30 {}
N 3100 -30 3100 0 {}
N 3100 30 3100 80 {}
N 3100 80 3100 130 {}
N 3100 160 3100 190 {}
N 3100 190 3100 360 {}
N 3100 80 3140 80 {}
N 3060 160 3060 240 {}
N 3300 -100 3300 -30 {}
N 3300 -30 3300 0 {}
N 3300 30 3300 80 {}
N 3300 80 3300 130 {}
N 3300 160 3300 190 {}
N 3300 190 3300 360 {}
N 3300 80 3470 80 {}
N 3470 80 3470 120 {}
N 3470 180 3470 360 {}
N 3470 80 3620 80 {}
N 3620 80 3620 0 {}
N 3660 -100 3660 -30 {}
N 3660 -30 3660 0 {}
N 3660 30 3660 80 {}
N 3660 80 3660 130 {}
N 3660 160 3660 190 {}
N 3660 190 3660 360 {}
N 3660 80 3700 80 {}
N 3620 160 3620 240 {}
N 3860 -100 3860 -30 {}
N 3860 -30 3860 0 {}
N 3860 30 3860 80 {}
N 3860 80 3860 130 {}
N 3860 160 3860 190 {}
N 3860 190 3860 360 {}
N 3860 80 4030 80 {}
N 4030 80 4030 120 {}
N 4030 180 4030 360 {}
N 4030 80 4180 80 {}
N 4180 80 4180 0 {}
N 4220 -100 4220 -30 {}
N 4220 -30 4220 0 {}
N 4220 30 4220 80 {}
N 4220 80 4220 130 {}
N 4220 160 4220 190 {}
N 4220 190 4220 360 {}
N 4220 80 4260 80 {}
N 4180 160 4180 240 {}
N 4420 -100 4420 -30 {}
N 4420 -30 4420 0 {}
N 4420 30 4420 80 {}
N 4420 80 4420 130 {}
N 4420 160 4420 190 {}
N 4420 190 4420 360 {}
N 4420 80 4590 80 {}
N 4590 80 4590 120 {}
N 4590 180 4590 360 {}
N 4590 80 4740 80 {}
N 4740 80 4740 0 {}
N 4780 -100 4780 -30 {}
N 4780 -30 4780 0 {}
N 4780 30 4780 80 {}
N 4780 80 4780 130 {}
N 4780 160 4780 190 {}
N 4780 190 4780 360 {}
N 4780 80 4820 80 {}
N 4740 160 4740 240 {}
N 5100 -100 5100 -60 {}
N 5100 -60 5100 -30 {}
N 5100 0 5100 20 {}
N 5380 -100 5380 -60 {}
N 5380 -60 5380 -30 {}
N 5380 0 5380 20 {}
N 5660 -100 5660 -60 {}
N 5660 -60 5660 -30 {}
N 5660 0 5660 20 {}
N 5940 -100 5940 -60 {}
N 5940 -60 5940 -30 {}
N 5940 0 5940 20 {}
N 5100 20 5380 20 {}
N 5380 20 5660 20 {}
N 5660 20 5940 20 {}
N 5940 20 6020 20 {}
N 5100 70 5250 70 {}
N 5100 150 5250 150 {}
N 5100 230 5250 230 {}
N 5100 310 5250 310 {}
N 5250 70 5250 150 {}
N 5250 150 5250 230 {}
N 5250 230 5250 310 {}
N 5250 310 5250 360 {}
N 5100 20 5100 40 {}
N 5100 100 5100 120 {}
N 5100 180 5100 200 {}
N 5100 260 5100 280 {}
N 5100 340 5100 360 {}
N 0 -100 460 -100 {}
N 460 -100 920 -100 {}
N 920 -100 1500 -100 {}
N 1500 -100 1960 -100 {}
N 1960 -100 2300 -100 {}
N 2300 -100 2500 -100 {}
N 2500 -100 2740 -100 {}
N 2740 -100 3100 -100 {}
N 3100 -100 3300 -100 {}
N 3300 -100 3660 -100 {}
N 3660 -100 3860 -100 {}
N 3860 -100 4220 -100 {}
N 4220 -100 4420 -100 {}
N 4420 -100 4780 -100 {}
N 4780 -100 5100 -100 {}
N 5100 -100 5380 -100 {}
N 5380 -100 5660 -100 {}
N 5660 -100 5940 -100 {}
N 5940 -100 6200 -100 {}
N 6200 -100 6600 -100 {}
N 6600 -100 7080 -100 {}
N 7080 -100 7500 -100 {}
N 0 360 300 360 {}
N 300 360 460 360 {}
N 460 360 920 360 {}
N 920 360 1320 360 {}
N 1320 360 1500 360 {}
N 1500 360 1960 360 {}
N 1960 360 2300 360 {}
N 2300 360 2500 360 {}
N 2500 360 2740 360 {}
N 2740 360 2910 360 {}
N 2910 360 3100 360 {}
N 3100 360 3300 360 {}
N 3300 360 3470 360 {}
N 3470 360 3660 360 {}
N 3660 360 3860 360 {}
N 3860 360 4030 360 {}
N 4030 360 4220 360 {}
N 4220 360 4420 360 {}
N 4420 360 4590 360 {}
N 4590 360 4780 360 {}
N 4780 360 5100 360 {}
N 5100 360 5250 360 {}
N 5250 360 6200 360 {}
N 6200 360 6280 360 {}
N 6280 360 6600 360 {}
N 6600 360 7080 360 {}
N 7080 360 7500 360 {}
N 7500 360 7700 360 {}
T {reference: the 0.92 Mohm rppd sets
I = (VIN - Vsg)/R through four fingers
of the timer PMOS. rppd, because its
tempco is 170 ppm/K against rhigh's
-2300 ppm/K (3540 squares)} 2220 400 0 0 0.2 0.2 {}
T {half a timer's
current, to bias
the sinks} 2540 260 0 0 0.2 0.2 {}
T {timer: one finger of MR charges the 3.5x3.5 um MIM with I/4,
and the 0.5/0.13 NMOS clears it in each half cycle at the other
level. The read PMOS matches MR, so it turns off when the timer
has climbed VIN - Vsg, the voltage across the resistor, and the
time to trip is about 4RC whatever VIN, process and temperature} 2720 400 0 0 0.2 0.2 {}
T {sink: half the read
PMOS's current at trip} 3120 280 0 0 0.2 0.2 {}
T {LOST: any timer past its trip.
Small gates, so that the weak
sinks pull their inputs down fast} 5080 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 135 1 0 {name=RF1 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=16k}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CF1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 370 135 0 0 {name=l201 sig_type=std_logic lab=CLKF1}
C {sg13g2_pr/rppd.sym} 1220 135 1 0 {name=RF2 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=16k}
C {sg13g2_pr/cap_cmim.sym} 1320 200 0 0 {name=CF2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1390 135 0 0 {name=l202 sig_type=std_logic lab=CLKF2}
T {input RC, about 0.2 ns: slows
the 0.1 ns clock edges so that
the trigger follows them} 100 270 0 0 0.2 0.2 {}
