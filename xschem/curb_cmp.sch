v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 40 0 0 {name=p2 lab=INN}
C {opin.sym} -500 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -500 120 0 0 {name=p4 lab=VIN}
C {iopin.sym} -500 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=7u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {lab_pin.sym} 20 370 2 0 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 430 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l8 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 400 2 0 {name=l9 sig_type=std_logic lab=VSS}
T {input pair, 21 um2 for 1 mV sigma,
tail 0.23 V at slow} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=7u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {lab_pin.sym} 420 370 2 0 {name=l10 sig_type=std_logic lab=stage}
C {lab_pin.sym} 420 430 2 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 400 2 0 {name=l13 sig_type=std_logic lab=VSS}
T {input pair, matched to M1} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=16.58u pd=16.58u}
C {lab_pin.sym} 20 70 2 0 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 130 2 0 {name=l15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 100 0 0 {name=l16 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 100 2 0 {name=l17 sig_type=std_logic lab=VIN}
T {mirror load, wide for low VSG,
pair saturated at 1.14 V 105 C} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=16.58u pd=16.58u}
C {lab_pin.sym} 420 70 2 0 {name=l18 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 130 2 0 {name=l19 sig_type=std_logic lab=stage}
C {lab_pin.sym} 380 100 0 0 {name=l20 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 100 2 0 {name=l21 sig_type=std_logic lab=VIN}
T {mirror load, matched to M3} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=M5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 120 670 2 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 730 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 700 0 0 {name=l24 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 700 2 0 {name=l25 sig_type=std_logic lab=VSS}
T {tail half, about 1.2 uA,
saturated from 0.1 V} 160 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=M11 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 520 670 2 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 730 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 700 0 0 {name=l28 sig_type=std_logic lab=bias}
C {lab_pin.sym} 520 700 2 0 {name=l29 sig_type=std_logic lab=VSS}
T {tail half, equal to M5} 560 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=M6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} -280 670 2 0 {name=l30 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 730 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 700 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} -280 700 2 0 {name=l33 sig_type=std_logic lab=VSS}
T {bias diode, mirrored 1:2
into the tail to save current} -240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 400 0 0 {name=R1 w=0.5u l=215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 370 2 0 {name=l34 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -300 430 2 0 {name=l35 sig_type=std_logic lab=bias}
T {bias resistor, about 640 kohm for 1.2 uA at tt} -270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=16.58u pd=16.58u}
C {lab_pin.sym} 820 70 2 0 {name=l36 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 130 2 0 {name=l37 sig_type=std_logic lab=stageb}
C {lab_pin.sym} 780 100 0 0 {name=l38 sig_type=std_logic lab=stage}
C {lab_pin.sym} 820 100 2 0 {name=l39 sig_type=std_logic lab=VIN}
T {gain stage, equal to M3,
trips where the OTA balances} 860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M8 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 820 370 2 0 {name=l40 sig_type=std_logic lab=stageb}
C {lab_pin.sym} 820 430 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l42 sig_type=std_logic lab=bias}
C {lab_pin.sym} 820 400 2 0 {name=l43 sig_type=std_logic lab=VSS}
T {gain stage load, equal to M6,
carries the M3 current} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1220 70 2 0 {name=l44 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1220 130 2 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 100 0 0 {name=l46 sig_type=std_logic lab=stageb}
C {lab_pin.sym} 1220 100 2 0 {name=l47 sig_type=std_logic lab=VIN}
T {output inverter, drives one logic input} 1260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1220 370 2 0 {name=l48 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 430 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l50 sig_type=std_logic lab=stageb}
C {lab_pin.sym} 1220 400 2 0 {name=l51 sig_type=std_logic lab=VSS}
T {output inverter} 1260 380 0 0 0.2 0.2 {}
