v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDRV}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.406p ad=0.406p ps=3.38u pd=3.38u}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 0 2 0 {name=l2 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 30 2 0 {name=l4 sig_type=std_logic lab=S1}
T {light load on CLKA} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 280 0 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -30 2 0 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 280 30 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {light load on CLKA} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.45p ad=1.45p ps=10.58u pd=10.58u}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=S1}
C {lab_pin.sym} 540 0 2 0 {name=l10 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 540 -30 2 0 {name=l11 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 540 30 2 0 {name=l12 sig_type=std_logic lab=S2}
T {taper about 3} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=S1}
C {lab_pin.sym} 800 0 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -30 2 0 {name=l15 sig_type=std_logic lab=S2}
C {lab_pin.sym} 800 30 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {taper about 3} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=4.8p ps=32.12u pd=21.92u}
C {lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1060 0 2 0 {name=l18 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1060 -30 2 0 {name=l19 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1060 30 2 0 {name=l20 sig_type=std_logic lab=S3}
T {taper about 4} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.92p ps=17.16u pd=8.96u}
C {lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1320 0 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -30 2 0 {name=l23 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1320 30 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {taper about 4} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP4 l=0.13u w=75u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=18.75p ad=18p ps=95u pd=79.8u}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=S3}
C {lab_pin.sym} 20 200 2 0 {name=l26 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 170 2 0 {name=l27 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 230 2 0 {name=l28 sig_type=std_logic lab=OUT}
T {about 50 ohm at slow, plate edge near 100 ps} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN4 l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=7.5p ps=38.5u pd=38.5u}
C {lab_pin.sym} 240 200 0 0 {name=l29 sig_type=std_logic lab=S3}
C {lab_pin.sym} 280 200 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 170 2 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 230 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {about 50 ohm at slow, plate edge near 100 ps} 200 245 0 0 0.2 0.2 {}
