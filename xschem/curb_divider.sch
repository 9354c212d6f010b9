v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 40 0 0 {name=p2 lab=TAP}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R1 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 2 0 {name=l4 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 830 2 0 {name=l5 sig_type=std_logic lab=VSS}
T {63 kohm unit, 2 um wide so tap sigma stays near 1 mV} 30 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 680 0 0 {name=R2 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 2 0 {name=l6 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 710 2 0 {name=l7 sig_type=std_logic lab=n1}
C {sg13g2_pr/rhigh.sym} 0 560 0 0 {name=R3 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 2 0 {name=l8 sig_type=std_logic lab=n3}
C {lab_pin.sym} 0 590 2 0 {name=l9 sig_type=std_logic lab=n2}
C {sg13g2_pr/rhigh.sym} 0 440 0 0 {name=R4 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 2 0 {name=l10 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 470 2 0 {name=l11 sig_type=std_logic lab=n3}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=R5 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 2 0 {name=l12 sig_type=std_logic lab=n5}
C {lab_pin.sym} 0 350 2 0 {name=l13 sig_type=std_logic lab=n4}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R6 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 2 0 {name=l14 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 0 230 2 0 {name=l15 sig_type=std_logic lab=n5}
C {sg13g2_pr/rhigh.sym} 0 80 0 0 {name=R7 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 2 0 {name=l16 sig_type=std_logic lab=n7}
C {lab_pin.sym} 0 110 2 0 {name=l17 sig_type=std_logic lab=TAP}
C {sg13g2_pr/rhigh.sym} 0 -40 0 0 {name=R8 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -70 2 0 {name=l18 sig_type=std_logic lab=n8}
C {lab_pin.sym} 0 -10 2 0 {name=l19 sig_type=std_logic lab=n7}
C {sg13g2_pr/rhigh.sym} 0 -160 0 0 {name=R9 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 2 0 {name=l20 sig_type=std_logic lab=n9}
C {lab_pin.sym} 0 -130 2 0 {name=l21 sig_type=std_logic lab=n8}
C {sg13g2_pr/rhigh.sym} 0 -280 0 0 {name=R10 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -310 2 0 {name=l22 sig_type=std_logic lab=n10}
C {lab_pin.sym} 0 -250 2 0 {name=l23 sig_type=std_logic lab=n9}
C {sg13g2_pr/rhigh.sym} 400 800 0 0 {name=R11 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 2 0 {name=l24 sig_type=std_logic lab=n11}
C {lab_pin.sym} 400 830 2 0 {name=l25 sig_type=std_logic lab=n10}
C {sg13g2_pr/rhigh.sym} 400 680 0 0 {name=R12 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 650 2 0 {name=l26 sig_type=std_logic lab=n12}
C {lab_pin.sym} 400 710 2 0 {name=l27 sig_type=std_logic lab=n11}
C {sg13g2_pr/rhigh.sym} 400 560 0 0 {name=R13 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 530 2 0 {name=l28 sig_type=std_logic lab=n13}
C {lab_pin.sym} 400 590 2 0 {name=l29 sig_type=std_logic lab=n12}
C {sg13g2_pr/rhigh.sym} 400 440 0 0 {name=R14 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 410 2 0 {name=l30 sig_type=std_logic lab=n14}
C {lab_pin.sym} 400 470 2 0 {name=l31 sig_type=std_logic lab=n13}
C {sg13g2_pr/rhigh.sym} 400 320 0 0 {name=R15 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 290 2 0 {name=l32 sig_type=std_logic lab=n15}
C {lab_pin.sym} 400 350 2 0 {name=l33 sig_type=std_logic lab=n14}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=R16 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 2 0 {name=l34 sig_type=std_logic lab=n16}
C {lab_pin.sym} 400 230 2 0 {name=l35 sig_type=std_logic lab=n15}
C {sg13g2_pr/rhigh.sym} 400 80 0 0 {name=R17 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 50 2 0 {name=l36 sig_type=std_logic lab=n17}
C {lab_pin.sym} 400 110 2 0 {name=l37 sig_type=std_logic lab=n16}
C {sg13g2_pr/rhigh.sym} 400 -40 0 0 {name=R18 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -70 2 0 {name=l38 sig_type=std_logic lab=n18}
C {lab_pin.sym} 400 -10 2 0 {name=l39 sig_type=std_logic lab=n17}
C {sg13g2_pr/rhigh.sym} 400 -160 0 0 {name=R19 w=2u l=91u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -190 2 0 {name=l40 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 400 -130 2 0 {name=l41 sig_type=std_logic lab=n18}
T {19 equal rhigh units, tap 6 units above VSS (0.600 V at 1.900 V)} -400 -120 0 0 0.2 0.2 {}
