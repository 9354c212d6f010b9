v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VIN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDRV}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
T {Enable inverter} -60 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 200 2 0 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 170 2 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 230 2 0 {name=l4 sig_type=std_logic lab=ENB}
T {drives the kick cap} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 240 200 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 200 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 170 2 0 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 230 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 200 245 0 0 0.2 0.2 {}
T {Header with Miller ramp} -60 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MH l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=25p ad=24p ps=125u pd=104.8u}
C {lab_pin.sym} -20 600 0 0 {name=l9 sig_type=std_logic lab=GH}
C {lab_pin.sym} 20 600 2 0 {name=l10 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 570 2 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 630 2 0 {name=l12 sig_type=std_logic lab=VDRV}
T {header, about 30 ohm when fully on} -60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 240 600 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 600 2 0 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 570 2 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 630 2 0 {name=l16 sig_type=std_logic lab=GH}
T {turns header off at once} 200 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 500 600 0 0 {name=l17 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 600 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 570 2 0 {name=l19 sig_type=std_logic lab=GR}
C {lab_pin.sym} 540 630 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {no static current while parked} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=RG w=0.5e-6 l=223.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 2 0 {name=l21 sig_type=std_logic lab=GH}
C {lab_pin.sym} 780 630 2 0 {name=l22 sig_type=std_logic lab=GR}
T {about 115 kohm, rppd for a small spread, sets the ramp current} 720 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CM model=cap_cmim w=44.6e-6 l=44.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 2 0 {name=l23 sig_type=std_logic lab=GH}
C {lab_pin.sym} 1040 630 2 0 {name=l24 sig_type=std_logic lab=VDRV}
T {3 pF Miller cap, ramp near 0.6 us at tt} 980 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CK model=cap_cmim w=29.9e-6 l=29.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 2 0 {name=l25 sig_type=std_logic lab=GH}
C {lab_pin.sym} 1300 630 2 0 {name=l26 sig_type=std_logic lab=ENB}
T {1.35 pF kick, takes GH near the header threshold at once} 1240 645 0 0 0.2 0.2 {}
T {Rail decoupling} -60 760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CD1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 2 0 {name=l27 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 0 1030 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {2 pF unit, charge for plate edges} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=CD2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 970 2 0 {name=l29 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 260 1030 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {2 pF unit, charge for plate edges} 200 1045 0 0 0.2 0.2 {}
T {Slow discharge while parked} -60 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RD w=0.5e-6 l=49e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 2 0 {name=l31 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 0 1430 2 0 {name=l32 sig_type=std_logic lab=DR}
T {about 25 kohm, rppd, discharge tau 180 to 230 ns} -60 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 240 1400 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 1400 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1370 2 0 {name=l35 sig_type=std_logic lab=DR}
C {lab_pin.sym} 280 1430 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {switch only, RD sets tau} 200 1445 0 0 0.2 0.2 {}
