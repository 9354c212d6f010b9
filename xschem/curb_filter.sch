v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VPUMP}
C {opin.sym} -400 40 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
T {Reservoir on VPUMP} -60 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CRES1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 2 0 {name=l1 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 0 230 2 0 {name=l2 sig_type=std_logic lab=VSS}
T {2 pF unit, 4 pF in all} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CRES2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 2 0 {name=l3 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 260 230 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {2 pF unit, 4 pF in all} 200 245 0 0 0.2 0.2 {}
T {Series resistor} -60 360 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RF w=2e-6 l=4.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 2 0 {name=l5 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 0 630 2 0 {name=l6 sig_type=std_logic lab=VOUT}
T {about 600 ohm} -60 645 0 0 0.2 0.2 {}
T {Output capacitor} -60 760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CF1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 2 0 {name=l7 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 1030 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=CF2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 970 2 0 {name=l9 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 260 1030 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 200 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1000 0 0 {name=CF3 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 970 2 0 {name=l11 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 520 1030 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 460 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1000 0 0 {name=CF4 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 970 2 0 {name=l13 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 780 1030 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 720 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CF5 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 2 0 {name=l15 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1040 1030 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 980 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=CF6 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 2 0 {name=l17 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1300 1030 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 1240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CF7 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 2 0 {name=l19 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 1230 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1200 0 0 {name=CF8 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1170 2 0 {name=l21 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 260 1230 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 200 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1200 0 0 {name=CF9 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 2 0 {name=l23 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 520 1230 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1200 0 0 {name=CF10 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1170 2 0 {name=l25 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 780 1230 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 720 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=CF11 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 2 0 {name=l27 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1040 1230 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 980 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1200 0 0 {name=CF12 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1170 2 0 {name=l29 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1300 1230 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CF13 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 2 0 {name=l31 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 1430 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} -60 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1400 0 0 {name=CF14 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1370 2 0 {name=l33 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 260 1430 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 200 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1400 0 0 {name=CF15 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1370 2 0 {name=l35 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 520 1430 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 460 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1400 0 0 {name=CF16 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1370 2 0 {name=l37 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 780 1430 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 720 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1400 0 0 {name=CF17 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1370 2 0 {name=l39 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1040 1430 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 980 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1400 0 0 {name=CF18 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1370 2 0 {name=l41 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1300 1430 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 1240 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CF19 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 2 0 {name=l43 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 1630 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} -60 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1600 0 0 {name=CF20 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1570 2 0 {name=l45 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 260 1630 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 200 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1600 0 0 {name=CF21 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1570 2 0 {name=l47 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 520 1630 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 460 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1600 0 0 {name=CF22 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1570 2 0 {name=l49 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 780 1630 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 720 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1600 0 0 {name=CF23 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1570 2 0 {name=l51 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1040 1630 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 980 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1600 0 0 {name=CF24 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1570 2 0 {name=l53 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1300 1630 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {2.5 pF unit, 60 pF in all} 1240 1645 0 0 0.2 0.2 {}
