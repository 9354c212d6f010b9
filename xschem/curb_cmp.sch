v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=INN}
C {opin.sym} 1300 -220 0 0 {name=p3 lab=OUT}
C {opin.sym} 1300 0 0 0 {name=p6 lab=OUTB}
C {iopin.sym} 0 -320 0 1 {name=p4 lab=VIN}
C {iopin.sym} 0 320 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=M1 l=7u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 1 {name=M2 l=7u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 1 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=16.58u pd=16.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=16.58u pd=16.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M5 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 200 0 1 {name=M11 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 1 {name=M6 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/rhigh.sym} 100 80 0 1 {name=R1 w=0.5u l=215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -200 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=2.32p ps=16.58u pd=16.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=M8 l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
N 240 -200 240 -230 {}
N 500 -200 500 -230 {}
N 280 -200 370 -200 {}
N 370 -200 460 -200 {}
N 370 -200 370 -130 {}
N 370 -130 240 -130 {}
N 240 0 248 0 {}
N 248 0 248 -50 {}
N 248 -50 278 -50 {}
C {lab_pin.sym} 278 -50 2 0 {name=l1 sig_type=std_logic lab=VSS}
N 500 0 492 0 {}
N 492 0 492 -50 {}
N 492 -50 462 -50 {}
C {lab_pin.sym} 462 -50 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 240 -170 240 -130 {}
N 240 -130 240 -30 {}
N 500 -170 500 -100 {}
N 500 -100 500 -30 {}
N 0 0 200 0 {}
C {lab_pin.sym} 540 0 2 0 {name=l3 sig_type=std_logic lab=INN}
N 270 200 270 230 {}
N 470 200 470 230 {}
N 100 200 100 230 {}
N 240 30 240 60 {}
N 240 60 370 60 {}
N 370 60 500 60 {}
N 500 60 500 30 {}
N 270 170 270 130 {}
N 270 130 370 130 {}
N 370 130 470 130 {}
N 470 130 470 170 {}
N 370 130 370 60 {}
N 100 50 100 20 {}
C {lab_pin.sym} 100 20 0 0 {name=l4 sig_type=std_logic lab=VIN}
N 100 110 100 140 {}
N 100 140 100 170 {}
N 140 200 185 200 {}
N 185 200 230 200 {}
N 185 200 185 140 {}
N 185 140 100 140 {}
N 700 -200 700 -230 {}
N 700 200 700 230 {}
N 500 -100 640 -100 {}
N 640 -100 640 -200 {}
N 640 -200 660 -200 {}
N 510 200 660 200 {}
N 700 -170 700 0 {}
N 700 0 700 170 {}
N 980 -100 980 -130 {}
N 980 100 980 130 {}
N 940 -100 920 -100 {}
N 920 -100 920 0 {}
N 920 0 920 100 {}
N 920 100 940 100 {}
N 700 0 920 0 {}
N 980 -70 980 0 {}
N 980 0 980 70 {}
N 980 0 1060 0 {}
N 1060 0 1060 -220 {}
N 1060 -220 1300 -220 {}
N 1060 0 1120 0 {}
N 1120 -100 1120 0 {}
N 1120 0 1120 100 {}
N 1120 -100 1140 -100 {}
N 1120 100 1140 100 {}
N 1180 -100 1180 -130 {}
N 1180 100 1180 130 {}
N 1180 -70 1180 0 {}
N 1180 0 1180 70 {}
N 1180 0 1300 0 {}
N 980 -320 1180 -320 {}
N 980 320 1180 320 {}
N 1180 -130 1180 -320 {}
N 1180 130 1180 320 {}
N 0 -320 240 -320 {}
N 240 -320 500 -320 {}
N 500 -320 700 -320 {}
N 700 -320 980 -320 {}
N 0 320 100 320 {}
N 100 320 270 320 {}
N 270 320 470 320 {}
N 470 320 700 320 {}
N 700 320 980 320 {}
N 980 -130 980 -320 {}
N 980 130 980 320 {}
N 240 -230 240 -320 {}
N 500 -230 500 -320 {}
N 700 -230 700 -320 {}
N 100 230 100 320 {}
N 270 230 270 320 {}
N 470 230 470 320 {}
N 700 230 700 320 {}
C {lab_wire.sym} 300 -130 0 0 {name=l5 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 560 -100 0 0 {name=l6 sig_type=std_logic lab=stage}
C {lab_wire.sym} 760 0 0 0 {name=l7 sig_type=std_logic lab=stageb}
C {lab_wire.sym} 300 130 0 0 {name=l8 sig_type=std_logic lab=tail}
C {lab_wire.sym} 580 200 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_wire.sym} 140 140 0 0 {name=l10 sig_type=std_logic lab=bias}
T {mirror load, wide for low VSG,
pair saturated at 1.14 V 105 C} 20 -160 0 0 0.2 0.2 {}
T {matched
to M3} 515 -155 0 0 0.2 0.2 {}
T {input pair, 21 um2 for 1 mV sigma,
tail 0.23 V at slow} 20 -70 0 0 0.2 0.2 {}
T {matched
to M1} 545 25 0 0 0.2 0.2 {}
T {tail half, about 1.2 uA,
saturated from 0.1 V} 280 240 0 0 0.2 0.2 {}
T {tail half,
equal to M5} 480 240 0 0 0.2 0.2 {}
T {bias diode, mirrored 1:2
into the tail to save current} -130 250 0 0 0.2 0.2 {}
T {bias resistor, about 640 kohm
for 1.2 uA at tt} -210 140 0 0 0.2 0.2 {}
T {gain stage, equal to M3,
trips where the OTA balances} 710 -150 0 0 0.2 0.2 {}
T {gain stage load, equal to M6,
carries the M3 current} 710 240 0 0 0.2 0.2 {}
T {output inverter,
drives one logic input} 990 140 0 0 0.2 0.2 {}
T {hysteresis driver, high while PGOOD
is low, drives only the divider switch} 1190 140 0 0 0.2 0.2 {}
T {Pgood comparator} 0 -400 0 0 0.3 0.3 {}
