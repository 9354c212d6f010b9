v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=PULL_EN}
C {ipin.sym} 0 -60 0 0 {name=p2 lab=PULL_HOLD}
C {iopin.sym} 0 -400 0 1 {name=p3 lab=VIN}
C {iopin.sym} 0 -460 0 1 {name=p4 lab=VPUMP}
C {iopin.sym} 0 300 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=M1 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=11.6p ad=8.7p ps=82.32u pd=61.74u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -300 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -300 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -300 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -300 0 0 {name=M13 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 2420 -130 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {capa.sym} 2560 -70 0 0 {name=C2 m=1 value=60f footprint=1206 device="estimate"}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 1 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -300 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 60 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 60 0 1 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -170 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 520 10 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
N 220 -300 220 -330 {}
N 220 60 220 90 {}
N 400 60 400 90 {}
N 220 -170 228 -170 {}
N 228 -170 228 -125 {}
N 228 -125 258 -125 {}
C {lab_pin.sym} 258 -125 2 0 {name=l1 sig_type=std_logic lab=VIN}
N 180 -300 100 -300 {}
N 100 -300 100 -120 {}
N 100 -120 100 60 {}
N 100 60 180 60 {}
N 0 -120 100 -120 {}
N 220 -270 220 -200 {}
C {lab_wire.sym} 220 -205 0 0 {name=l2 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 180 -170 0 0 {name=l3 sig_type=std_logic lab=PULL_HOLD}
C {lab_pin.sym} 360 60 0 0 {name=l4 sig_type=std_logic lab=PULL_HOLD}
N 220 -140 220 -20 {}
N 220 -20 220 30 {}
N 220 -20 400 -20 {}
N 400 -20 520 -20 {}
N 520 -20 600 -20 {}
N 400 30 400 -20 {}
N 520 -20 520 -20 {}
C {lab_wire.sym} 300 -20 0 0 {name=l5 sig_type=std_logic lab=late_b}
N 660 -300 660 -330 {}
N 660 60 660 90 {}
N 620 -300 600 -300 {}
N 600 -300 600 -20 {}
N 600 -20 600 60 {}
N 600 60 620 60 {}
N 660 -270 660 -100 {}
N 660 -100 660 30 {}
C {lab_wire.sym} 740 -100 0 0 {name=l6 sig_type=std_logic lab=late}
N 880 60 880 90 {}
N 1080 60 1080 90 {}
N 660 -100 820 -100 {}
N 820 -100 820 60 {}
N 820 60 840 60 {}
N 880 -300 872 -300 {}
N 872 -300 872 -255 {}
N 872 -255 842 -255 {}
C {lab_pin.sym} 842 -255 0 0 {name=l7 sig_type=std_logic lab=well}
N 1080 -300 1088 -300 {}
N 1088 -300 1088 -255 {}
N 1088 -255 1118 -255 {}
C {lab_pin.sym} 1118 -255 2 0 {name=l8 sig_type=std_logic lab=well}
N 920 -300 940 -300 {}
N 940 -300 1020 -220 {}
N 1020 -220 1080 -220 {}
N 1040 -300 1020 -300 {}
N 1020 -300 940 -220 {}
N 940 -220 880 -220 {}
N 880 -270 880 -220 {}
N 880 -220 880 30 {}
N 1080 -270 1080 -220 {}
N 1080 -220 1080 30 {}
C {lab_pin.sym} 1120 60 2 0 {name=l9 sig_type=std_logic lab=late_b}
C {lab_wire.sym} 880 -120 3 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_wire.sym} 1080 -120 3 0 {name=l11 sig_type=std_logic lab=hold}
N 1420 -300 1428 -300 {}
N 1428 -300 1428 -255 {}
N 1428 -255 1458 -255 {}
C {lab_pin.sym} 1458 -255 2 0 {name=l12 sig_type=std_logic lab=well}
C {lab_pin.sym} 1380 -300 0 0 {name=l13 sig_type=std_logic lab=gate}
N 1420 -270 1420 -200 {}
C {lab_pin.sym} 1420 -200 2 0 {name=l14 sig_type=std_logic lab=VIN}
N 1680 -300 1680 -270 {}
N 1880 -300 1880 -270 {}
N 2080 -300 2080 -270 {}
N 2280 -300 2280 -270 {}
N 1680 -330 1680 -360 {}
C {lab_pin.sym} 1680 -360 2 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1640 -300 0 0 {name=l16 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 1840 -300 0 0 {name=l17 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2040 -300 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2240 -300 0 0 {name=l19 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2420 -160 2 0 {name=l20 sig_type=std_logic lab=VIN}
N 2560 -40 2560 -20 {}
C {lab_pin.sym} 2560 -20 2 0 {name=l21 sig_type=std_logic lab=VSS}
N 1680 -270 1680 -100 {}
N 1680 -100 1880 -100 {}
N 1880 -100 2080 -100 {}
N 2080 -100 2280 -100 {}
N 2280 -100 2420 -100 {}
N 2420 -100 2560 -100 {}
N 1880 -270 1880 -100 {}
N 2080 -270 2080 -100 {}
N 2280 -270 2280 -100 {}
N 2420 -100 2420 -100 {}
N 2560 -100 2560 -100 {}
C {lab_wire.sym} 1760 -100 0 0 {name=l22 sig_type=std_logic lab=well}
N 0 -400 220 -400 {}
N 220 -400 660 -400 {}
N 220 -330 220 -400 {}
N 660 -330 660 -400 {}
N 0 -460 880 -460 {}
N 880 -460 1080 -460 {}
N 1080 -460 1420 -460 {}
N 1420 -460 1880 -460 {}
N 1880 -460 2080 -460 {}
N 2080 -460 2280 -460 {}
N 880 -330 880 -460 {}
N 1080 -330 1080 -460 {}
N 1420 -330 1420 -460 {}
N 1880 -330 1880 -460 {}
N 2080 -330 2080 -460 {}
N 2280 -330 2280 -460 {}
N 0 300 220 300 {}
N 220 300 400 300 {}
N 400 300 520 300 {}
N 520 300 660 300 {}
N 660 300 880 300 {}
N 880 300 1080 300 {}
N 220 90 220 300 {}
N 400 90 400 300 {}
N 660 90 660 300 {}
N 880 90 880 300 {}
N 1080 90 1080 300 {}
N 520 40 520 300 {}
T {fast release path,
with M14} 230 -255 0 0 0.2 0.2 {}
T {weak and long, sets the
turn-on delay with C1} 230 105 0 0 0.2 0.2 {}
T {no delay needed, because
the pump has only just
started when PULL_HOLD
rises} 410 105 0 0 0.2 0.2 {}
T {delay capacitor, turn-on
7 to 8 ns, at least 3 ns needed} 440 -80 0 0 0.2 0.2 {}
T {restores a
sharp edge} 670 -255 0 0 0.2 0.2 {}
T {restores a
sharp edge} 670 105 0 0 0.2 0.2 {}
T {shifter latch, M4 weak against M6} 760 -420 0 0 0.2 0.2 {}
T {pulls the switch gate
low, hv for 2.4 V
on its drain} 890 105 0 0 0.2 0.2 {}
T {releases
the switch} 1130 105 0 0 0.2 0.2 {}
T {restart switch,
about 390 ohm at slow
with VSG = 1.14 V} 1440 -250 0 0 0.2 0.2 {}
T {well to VIN while VIN
is above VPUMP
(power-up)} 1690 -240 0 0 0.2 0.2 {}
T {well to VPUMP while
the pump runs} 1890 -240 0 0 0.2 0.2 {}
T {holds the well on
VPUMP while the
switch is on} 2090 -240 0 0 0.2 0.2 {}
T {well to VPUMP while the
switch is off, long so
that the well lags a
VPUMP droop below VIN} 2290 -240 0 0 0.2 0.2 {}
T {drags the well up
with a fast VIN ramp
while M2 is below
threshold} 2380 -60 0 0 0.2 0.2 {}
T {estimate, n-well to
substrate, not in
the kit model} 2590 -60 0 0 0.2 0.2 {}
T {Restart pull-up from VPUMP to VIN} 1400 150 0 0 0.3 0.3 {}
