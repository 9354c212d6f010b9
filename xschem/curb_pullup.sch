v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=PULL_EN}
C {iopin.sym} -700 40 0 0 {name=p2 lab=VIN}
C {iopin.sym} -700 80 0 0 {name=p3 lab=VPUMP}
C {iopin.sym} -700 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=M1 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=11.6p ad=8.7p ps=82.32u pd=61.74u}
C {lab_pin.sym} 1420 70 2 0 {name=l5 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1420 130 2 0 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1380 100 0 0 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 100 2 0 {name=l8 sig_type=std_logic lab=well}
T {restart switch, about 390 ohm
at slow with VSG = 1.14 V} 1460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1420 470 2 0 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1420 530 2 0 {name=l10 sig_type=std_logic lab=well}
C {lab_pin.sym} 1380 500 0 0 {name=l11 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1420 500 2 0 {name=l12 sig_type=std_logic lab=well}
T {well to VIN while VIN is
above VPUMP (power-up)} 1460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1820 470 2 0 {name=l13 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1820 530 2 0 {name=l14 sig_type=std_logic lab=well}
C {lab_pin.sym} 1780 500 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 500 2 0 {name=l16 sig_type=std_logic lab=well}
T {well to VPUMP while the pump runs} 1860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 100 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2220 70 2 0 {name=l17 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 2220 130 2 0 {name=l18 sig_type=std_logic lab=well}
C {lab_pin.sym} 2180 100 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2220 100 2 0 {name=l20 sig_type=std_logic lab=well}
T {holds the well on VPUMP
while the switch is on} 2260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 500 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 470 2 0 {name=l21 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2600 530 2 0 {name=l22 sig_type=std_logic lab=well}
T {drags the well up with a fast VIN
ramp while M2 is below threshold} 2630 490 0 0 0.2 0.2 {}
C {capa.sym} 2200 500 0 0 {name=C2 m=1 value=60f}
C {lab_pin.sym} 2200 470 2 0 {name=l23 sig_type=std_logic lab=well}
C {lab_pin.sym} 2200 530 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {estimate, n-well to substrate,
not in the kit model} 2230 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 620 70 2 0 {name=l25 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 620 130 2 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 100 0 0 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 100 2 0 {name=l28 sig_type=std_logic lab=well}
T {shifter latch, weak against M6} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1020 70 2 0 {name=l29 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1020 130 2 0 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 980 100 0 0 {name=l31 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 100 2 0 {name=l32 sig_type=std_logic lab=well}
T {shifter latch} 1060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 620 470 2 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 530 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l35 sig_type=std_logic lab=late}
C {lab_pin.sym} 620 500 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {pulls the switch gate low,
hv for 2.4 V on its drain} 660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {lab_pin.sym} 1020 470 2 0 {name=l37 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 530 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 500 0 0 {name=l39 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1020 500 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {releases the switch} 1060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} -380 70 2 0 {name=l41 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -380 130 2 0 {name=l42 sig_type=std_logic lab=late_b}
C {lab_pin.sym} -420 100 0 0 {name=l43 sig_type=std_logic lab=PULL_EN}
C {lab_pin.sym} -380 100 2 0 {name=l44 sig_type=std_logic lab=VIN}
T {fast release path} -340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} -380 470 2 0 {name=l45 sig_type=std_logic lab=late_b}
C {lab_pin.sym} -380 530 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 500 0 0 {name=l47 sig_type=std_logic lab=PULL_EN}
C {lab_pin.sym} -380 500 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {weak and long, sets the
turn-on delay with C1} -340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 500 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -100 470 2 0 {name=l49 sig_type=std_logic lab=late_b}
C {lab_pin.sym} -100 530 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {delay capacitor, turn-on 7 to 8 ns,
at least 3 ns needed} -70 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 220 70 2 0 {name=l51 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 130 2 0 {name=l52 sig_type=std_logic lab=late}
C {lab_pin.sym} 180 100 0 0 {name=l53 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 220 100 2 0 {name=l54 sig_type=std_logic lab=VIN}
T {restores a sharp edge} 260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 220 470 2 0 {name=l55 sig_type=std_logic lab=late}
C {lab_pin.sym} 220 530 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l57 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 220 500 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {restores a sharp edge} 260 480 0 0 0.2 0.2 {}
