v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLKIN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PLATE}
C {opin.sym} -400 120 0 0 {name=p4 lab=CLKA}
C {opin.sym} -400 160 0 0 {name=p5 lab=CLKN}
C {opin.sym} -400 200 0 0 {name=p6 lab=CLKP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VIN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDRV}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {Clock gate on VIN} -60 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=CLKIN}
C {lab_pin.sym} 20 200 2 0 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 170 2 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 230 2 0 {name=l4 sig_type=std_logic lab=GATEB}
T {NAND of clock and enable, minimum} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MGP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 240 200 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 200 2 0 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 170 2 0 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 230 2 0 {name=l8 sig_type=std_logic lab=GATEB}
T {enable low parks at once} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MGN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 500 200 0 0 {name=l9 sig_type=std_logic lab=CLKIN}
C {lab_pin.sym} 540 200 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 170 2 0 {name=l11 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 540 230 2 0 {name=l12 sig_type=std_logic lab=GATEM}
T {series pair, minimum} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MGN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 760 200 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 200 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 170 2 0 {name=l15 sig_type=std_logic lab=GATEM}
C {lab_pin.sym} 800 230 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum, light load} 720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1020 200 0 0 {name=l17 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 1060 200 2 0 {name=l18 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1060 170 2 0 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1060 230 2 0 {name=l20 sig_type=std_logic lab=CLKA}
T {drives chain input and both gates} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1280 200 0 0 {name=l21 sig_type=std_logic lab=GATEB}
C {lab_pin.sym} 1320 200 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 170 2 0 {name=l23 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 1320 230 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {fast CLKA fall parks the half} 1240 245 0 0 0.2 0.2 {}
T {NOR for clkn on VDRV, plate input trips near 0.2 of the rail} -60 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MNRP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} -20 600 0 0 {name=l25 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 20 600 2 0 {name=l26 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 570 2 0 {name=l27 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 630 2 0 {name=l28 sig_type=std_logic lab=NORM}
T {series pull-up} -60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MNRP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 240 600 0 0 {name=l29 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 280 600 2 0 {name=l30 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 280 570 2 0 {name=l31 sig_type=std_logic lab=NORM}
C {lab_pin.sym} 280 630 2 0 {name=l32 sig_type=std_logic lab=CLKN}
T {weak, low trip} 200 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNRN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 500 600 0 0 {name=l33 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 540 600 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 570 2 0 {name=l35 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 540 630 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {takes Mn off ahead of the plate} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MNRN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 760 600 0 0 {name=l37 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 800 600 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 570 2 0 {name=l39 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 800 630 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {strong, low trip} 720 645 0 0 0.2 0.2 {}
T {NAND for clkp on VDRV, plate input trips near 0.8 of the rail} -60 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MNDP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {lab_pin.sym} -20 1000 0 0 {name=l41 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 20 1000 2 0 {name=l42 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 970 2 0 {name=l43 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 1030 2 0 {name=l44 sig_type=std_logic lab=CLKP}
T {takes Mp off ahead of the plate} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MNDP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {lab_pin.sym} 240 1000 0 0 {name=l45 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 280 1000 2 0 {name=l46 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 280 970 2 0 {name=l47 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 280 1030 2 0 {name=l48 sig_type=std_logic lab=CLKP}
T {strong, high trip} 200 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MNDN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 500 1000 0 0 {name=l49 sig_type=std_logic lab=CLKA}
C {lab_pin.sym} 540 1000 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 970 2 0 {name=l51 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 540 1030 2 0 {name=l52 sig_type=std_logic lab=NANDM}
T {series pull-down} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MNDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 760 1000 0 0 {name=l53 sig_type=std_logic lab=PLATE}
C {lab_pin.sym} 800 1000 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 970 2 0 {name=l55 sig_type=std_logic lab=NANDM}
C {lab_pin.sym} 800 1030 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {weak, high trip} 720 1045 0 0 0.2 0.2 {}
