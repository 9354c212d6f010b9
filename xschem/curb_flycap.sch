v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=PLATE1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=P1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=PLATE2}
C {iopin.sym} -400 120 0 0 {name=p4 lab=P2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {C1, 8 units of 2.5 pF, top plate on P1} -60 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1U1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 2 0 {name=l1 sig_type=std_logic lab=P1}
C {lab_pin.sym} 0 230 2 0 {name=l2 sig_type=std_logic lab=PLATE1}
T {2.5 pF unit} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=C1U2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 2 0 {name=l3 sig_type=std_logic lab=P1}
C {lab_pin.sym} 260 230 2 0 {name=l4 sig_type=std_logic lab=PLATE1}
T {2.5 pF unit} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=C1U3 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 2 0 {name=l5 sig_type=std_logic lab=P1}
C {lab_pin.sym} 520 230 2 0 {name=l6 sig_type=std_logic lab=PLATE1}
T {2.5 pF unit} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=C1U4 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 170 2 0 {name=l7 sig_type=std_logic lab=P1}
C {lab_pin.sym} 780 230 2 0 {name=l8 sig_type=std_logic lab=PLATE1}
T {2.5 pF unit} 720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=C1U5 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 2 0 {name=l9 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1040 230 2 0 {name=l10 sig_type=std_logic lab=PLATE1}
T {2.5 pF unit} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=C1U6 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 2 0 {name=l11 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1300 230 2 0 {name=l12 sig_type=std_logic lab=PLATE1}
T {2.5 pF unit} 1240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1U7 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 2 0 {name=l13 sig_type=std_logic lab=P1}
C {lab_pin.sym} 0 430 2 0 {name=l14 sig_type=std_logic lab=PLATE1}
T {2.5 pF unit} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=C1U8 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 2 0 {name=l15 sig_type=std_logic lab=P1}
C {lab_pin.sym} 260 430 2 0 {name=l16 sig_type=std_logic lab=PLATE1}
T {2.5 pF unit} 200 445 0 0 0.2 0.2 {}
C {capa.sym} 520 400 0 0 {name=CBP1 m=1 value=150f footprint=1206 device="estimate"}
C {lab_pin.sym} 520 370 2 0 {name=l17 sig_type=std_logic lab=PLATE1}
C {lab_pin.sym} 520 430 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {estimate, Metal5 bottom plate to substrate} 460 445 0 0 0.2 0.2 {}
T {C2, 8 units of 2.5 pF, top plate on P2} -60 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2U1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 2 0 {name=l19 sig_type=std_logic lab=P2}
C {lab_pin.sym} 0 830 2 0 {name=l20 sig_type=std_logic lab=PLATE2}
T {2.5 pF unit} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=C2U2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 770 2 0 {name=l21 sig_type=std_logic lab=P2}
C {lab_pin.sym} 260 830 2 0 {name=l22 sig_type=std_logic lab=PLATE2}
T {2.5 pF unit} 200 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=C2U3 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 2 0 {name=l23 sig_type=std_logic lab=P2}
C {lab_pin.sym} 520 830 2 0 {name=l24 sig_type=std_logic lab=PLATE2}
T {2.5 pF unit} 460 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=C2U4 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 770 2 0 {name=l25 sig_type=std_logic lab=P2}
C {lab_pin.sym} 780 830 2 0 {name=l26 sig_type=std_logic lab=PLATE2}
T {2.5 pF unit} 720 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=C2U5 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 2 0 {name=l27 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1040 830 2 0 {name=l28 sig_type=std_logic lab=PLATE2}
T {2.5 pF unit} 980 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=C2U6 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 2 0 {name=l29 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1300 830 2 0 {name=l30 sig_type=std_logic lab=PLATE2}
T {2.5 pF unit} 1240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C2U7 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 2 0 {name=l31 sig_type=std_logic lab=P2}
C {lab_pin.sym} 0 1030 2 0 {name=l32 sig_type=std_logic lab=PLATE2}
T {2.5 pF unit} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1000 0 0 {name=C2U8 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 970 2 0 {name=l33 sig_type=std_logic lab=P2}
C {lab_pin.sym} 260 1030 2 0 {name=l34 sig_type=std_logic lab=PLATE2}
T {2.5 pF unit} 200 1045 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=CBP2 m=1 value=150f footprint=1206 device="estimate"}
C {lab_pin.sym} 520 970 2 0 {name=l35 sig_type=std_logic lab=PLATE2}
C {lab_pin.sym} 520 1030 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {estimate, Metal5 bottom plate to substrate} 460 1045 0 0 0.2 0.2 {}
