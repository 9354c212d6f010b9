v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=P1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=P2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLKN1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CLKN2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CLKP1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=CLKP2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VIN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VPUMP}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {Half 1} -60 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=4.8p ps=32.12u pd=21.92u}
C {lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 20 200 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l3 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 230 2 0 {name=l4 sig_type=std_logic lab=VIN}
T {pre-charge, sized for body effect} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 240 200 0 0 {name=l5 sig_type=std_logic lab=P1}
C {lab_pin.sym} 280 200 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 170 2 0 {name=l7 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 280 230 2 0 {name=l8 sig_type=std_logic lab=VIN}
T {holds GN at VIN while P is high} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CSN1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 2 0 {name=l9 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 520 230 2 0 {name=l10 sig_type=std_logic lab=CLKN1}
T {0.5 pF, GN swing near 0.9 of VDRV} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MP1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=10.1p ad=9.6p ps=54.04u pd=43.84u}
C {lab_pin.sym} 760 200 0 0 {name=l11 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 800 200 2 0 {name=l12 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 800 170 2 0 {name=l13 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 800 230 2 0 {name=l14 sig_type=std_logic lab=P1}
T {transfer, about 100 ohm} 720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1020 200 0 0 {name=l15 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1060 200 2 0 {name=l16 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1060 170 2 0 {name=l17 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1060 230 2 0 {name=l18 sig_type=std_logic lab=GP1}
T {holds GP at VPUMP while P is low} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CSP1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 2 0 {name=l19 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1300 230 2 0 {name=l20 sig_type=std_logic lab=CLKP1}
T {1 pF, GP swing near 0.9 of VDRV} 1240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MKP1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} -20 400 0 0 {name=l21 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 400 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 370 2 0 {name=l23 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 20 430 2 0 {name=l24 sig_type=std_logic lab=CLKP1}
T {hv keeper, a few uA, GP follows CLKP in a long park} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MDP1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 240 400 0 0 {name=l25 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 280 400 2 0 {name=l26 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 280 370 2 0 {name=l27 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 280 430 2 0 {name=l28 sig_type=std_logic lab=GP1}
T {weak diode, parks GP one threshold below VPUMP} 200 445 0 0 0.2 0.2 {}
T {Half 2} -60 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=4.8p ps=32.12u pd=21.92u}
C {lab_pin.sym} -20 800 0 0 {name=l29 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 20 800 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 770 2 0 {name=l31 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 830 2 0 {name=l32 sig_type=std_logic lab=VIN}
T {pre-charge, sized for body effect} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 240 800 0 0 {name=l33 sig_type=std_logic lab=P2}
C {lab_pin.sym} 280 800 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 770 2 0 {name=l35 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 280 830 2 0 {name=l36 sig_type=std_logic lab=VIN}
T {holds GN at VIN while P is high} 200 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CSN2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 2 0 {name=l37 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 520 830 2 0 {name=l38 sig_type=std_logic lab=CLKN2}
T {0.5 pF, GN swing near 0.9 of VDRV} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 0 0 {name=MP2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=10.1p ad=9.6p ps=54.04u pd=43.84u}
C {lab_pin.sym} 760 800 0 0 {name=l39 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 800 800 2 0 {name=l40 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 800 770 2 0 {name=l41 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 800 830 2 0 {name=l42 sig_type=std_logic lab=P2}
T {transfer, about 100 ohm} 720 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1020 800 0 0 {name=l43 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1060 800 2 0 {name=l44 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1060 770 2 0 {name=l45 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1060 830 2 0 {name=l46 sig_type=std_logic lab=GP2}
T {holds GP at VPUMP while P is low} 980 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CSP2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 2 0 {name=l47 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 1300 830 2 0 {name=l48 sig_type=std_logic lab=CLKP2}
T {1 pF, GP swing near 0.9 of VDRV} 1240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MKP2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} -20 1000 0 0 {name=l49 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 1000 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 970 2 0 {name=l51 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 20 1030 2 0 {name=l52 sig_type=std_logic lab=CLKP2}
T {hv keeper, a few uA, GP follows CLKP in a long park} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MDP2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 240 1000 0 0 {name=l53 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 280 1000 2 0 {name=l54 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 280 970 2 0 {name=l55 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 280 1030 2 0 {name=l56 sig_type=std_logic lab=GP2}
T {weak diode, parks GP one threshold below VPUMP} 200 1045 0 0 0.2 0.2 {}
