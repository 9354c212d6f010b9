v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -170 0 0 {name=p1 lab=CLKIN}
C {ipin.sym} 0 100 0 0 {name=p2 lab=EN}
C {ipin.sym} 0 300 0 0 {name=p3 lab=PARK}
C {ipin.sym} 0 340 0 0 {name=p4 lab=PLATE}
C {opin.sym} 1300 1080 0 0 {name=p5 lab=CLKA}
C {opin.sym} 1300 -20 0 0 {name=p6 lab=CLKN}
C {opin.sym} 1300 580 0 0 {name=p7 lab=CLKP}
C {iopin.sym} 0 -380 0 1 {name=p8 lab=VIN}
C {iopin.sym} 0 -440 0 1 {name=p9 lab=VDRV}
C {iopin.sym} 0 200 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MGP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=MGN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MGN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=MAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MNRP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -170 0 0 {name=MNRP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MNRN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 60 0 0 {name=MNRN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/cap_cmim.sym} 940 -205 0 0 {name=CNR model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MNDP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 500 0 0 {name=MNDP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNDN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 880 0 0 {name=MNDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 60 0 0 {name=MHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 760 0 0 {name=MHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
N 220 -260 220 -290 {}
N 420 -260 420 -290 {}
N 220 100 220 130 {}
N 220 -80 228 -80 {}
N 228 -80 228 -30 {}
N 228 -30 258 -30 {}
C {lab_pin.sym} 258 -30 2 0 {name=l1 sig_type=std_logic lab=VSS}
N 220 -230 220 -180 {}
N 220 -180 420 -180 {}
N 420 -180 420 -230 {}
N 220 -110 220 -180 {}
N 220 -50 220 70 {}
N 180 -260 140 -260 {}
N 140 -260 140 -170 {}
N 140 -170 140 -80 {}
N 140 -80 180 -80 {}
N 0 -170 140 -170 {}
N 0 100 180 100 {}
C {lab_pin.sym} 380 -260 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_wire.sym} 220 -40 3 0 {name=l3 sig_type=std_logic lab=GATEM}
N 620 -260 620 -290 {}
N 620 60 620 90 {}
N 420 -180 540 -180 {}
N 580 -260 540 -260 {}
N 540 -260 540 -180 {}
N 540 -180 540 60 {}
N 540 60 580 60 {}
N 620 -230 620 -80 {}
N 620 -80 620 30 {}
C {lab_wire.sym} 470 -180 0 0 {name=l4 sig_type=std_logic lab=GATEB}
N 820 -300 820 -330 {}
N 820 60 820 90 {}
N 1000 60 1000 90 {}
N 1160 60 1160 90 {}
N 820 -170 828 -170 {}
N 828 -170 828 -125 {}
N 828 -125 858 -125 {}
C {lab_pin.sym} 858 -125 2 0 {name=l5 sig_type=std_logic lab=VDRV}
N 620 -80 700 -80 {}
N 780 -300 700 -300 {}
N 700 -300 700 -80 {}
N 700 -80 700 60 {}
N 700 60 780 60 {}
N 820 -270 820 -235 {}
N 820 -235 820 -200 {}
N 820 -235 940 -235 {}
N 940 -175 940 -150 {}
N 940 -150 980 -150 {}
C {lab_pin.sym} 980 -150 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -170 0 0 {name=l7 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 960 60 0 0 {name=l8 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 1120 60 0 0 {name=l9 sig_type=std_logic lab=PARK}
N 820 -140 820 -20 {}
N 820 -20 820 30 {}
N 820 -20 1000 -20 {}
N 1000 -20 1160 -20 {}
N 1160 -20 1300 -20 {}
N 1000 30 1000 -20 {}
N 1160 30 1160 -20 {}
C {lab_wire.sym} 880 -235 0 0 {name=l10 sig_type=std_logic lab=NORM}
C {lab_wire.sym} 1060 -20 0 0 {name=l11 sig_type=std_logic lab=CLKN}
N 820 500 820 470 {}
N 1000 500 1000 470 {}
N 820 880 820 910 {}
N 1160 760 1160 790 {}
N 820 700 828 700 {}
N 828 700 828 745 {}
N 828 745 858 745 {}
C {lab_pin.sym} 858 745 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 700 60 700 500 {}
N 700 500 700 700 {}
N 700 700 700 1080 {}
N 700 1080 1300 1080 {}
N 700 500 780 500 {}
N 700 700 780 700 {}
N 820 530 820 580 {}
N 820 580 1000 580 {}
N 1000 580 1000 530 {}
N 820 670 820 580 {}
N 1000 580 1160 580 {}
N 1160 580 1300 580 {}
N 1160 730 1160 580 {}
N 820 730 820 760 {}
N 820 760 820 850 {}
N 820 760 940 760 {}
N 940 820 940 850 {}
C {lab_pin.sym} 940 850 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 500 0 0 {name=l13 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 780 880 0 0 {name=l14 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 1120 760 0 0 {name=l15 sig_type=std_logic lab=PARK}
C {lab_wire.sym} 820 745 3 0 {name=l16 sig_type=std_logic lab=NANDM}
C {lab_wire.sym} 1090 580 0 0 {name=l17 sig_type=std_logic lab=CLKP}
C {lab_wire.sym} 900 1080 0 0 {name=l18 sig_type=std_logic lab=CLKA}
N 0 -440 820 -440 {}
N 0 -380 220 -380 {}
N 220 -380 420 -380 {}
N 420 -380 620 -380 {}
N 220 -290 220 -380 {}
N 420 -290 420 -380 {}
N 620 -290 620 -380 {}
N 820 -330 820 -440 {}
N 0 200 220 200 {}
N 220 200 620 200 {}
N 220 130 220 200 {}
N 620 90 620 200 {}
N 760 200 820 200 {}
N 820 200 1000 200 {}
N 1000 200 1160 200 {}
C {lab_pin.sym} 760 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 820 90 820 200 {}
N 1000 90 1000 200 {}
N 1160 90 1160 200 {}
N 760 400 820 400 {}
N 820 400 1000 400 {}
C {lab_pin.sym} 760 400 0 0 {name=l20 sig_type=std_logic lab=VDRV}
N 820 470 820 400 {}
N 1000 470 1000 400 {}
N 760 1000 820 1000 {}
N 820 1000 1160 1000 {}
C {lab_pin.sym} 760 1000 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 820 910 820 1000 {}
N 1160 790 1160 1000 {}
T {NAND of clock
and enable, minimum} 230 -225 0 0 0.2 0.2 {}
T {enable low
parks at once} 430 -225 0 0 0.2 0.2 {}
T {series pair,
minimum} 260 -125 0 0 0.2 0.2 {}
T {minimum,
light load} 230 145 0 0 0.2 0.2 {}
T {drives chain input
and both gates} 630 -225 0 0 0.2 0.2 {}
T {fast CLKA fall
parks the half} 630 105 0 0 0.2 0.2 {}
T {series pull-up} 830 -365 0 0 0.2 0.2 {}
T {weak, low trip} 860 -110 0 0 0.2 0.2 {}
T {takes Mn off ahead
of the plate} 830 105 0 0 0.2 0.2 {}
T {strong,
low trip} 1010 105 0 0 0.2 0.2 {}
T {takes CLKN to ground
with VDRV} 1170 105 0 0 0.2 0.2 {}
T {about 37 fF. While VDRV is still low both
PMOS are off when CLKA rises, and the gate
overlap of MNRP1 kicked NORM 0.49 V
above its VDRV well.} 980 -270 0 0 0.2 0.2 {}
T {takes Mp off ahead
of the plate} 830 545 0 0 0.2 0.2 {}
T {strong,
high trip} 1010 545 0 0 0.2 0.2 {}
T {series pull-down} 860 650 0 0 0.2 0.2 {}
T {weak, high trip} 830 925 0 0 0.2 0.2 {}
T {holds CLKP while PARK grounds
the Mp gate. Without it the falling
gate pulls CLKP 0.5 V below
ground through Csp.} 1170 805 0 0 0.2 0.2 {}
T {Clock gate on VIN} 0 -340 0 0 0.3 0.3 {}
T {NOR for CLKN, plate input trips near 0.2 of the rail} 900 -420 0 0 0.3 0.3 {}
T {NAND for CLKP, plate input trips near 0.8 of the rail} 740 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 940 790 0 0 {name=CNA model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {about 37 fF. While VDRV is still low
the plate stays low when CLKA falls, and
the gate overlap of MNDN1 kicked the
floating NANDM 0.33 V below ground.} 960 870 0 0 0.2 0.2 {}
