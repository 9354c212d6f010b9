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
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -300 0 0 {name=M1 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=11.6p ad=8.7p ps=82.32u pd=61.74u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -300 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -300 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -300 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -300 0 0 {name=M13 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 2900 -130 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {capa.sym} 3040 -70 0 0 {name=C2 m=1 value=60f footprint=1206 device="estimate"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -300 0 1 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 60 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 60 0 1 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M18 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -170 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 320 10 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -170 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 60 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/rppd.sym} 1460 -150 0 0 {name=RS w=0.5e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1540 -40 0 0 {name=CS model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -300 0 0 {name=M16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 60 0 0 {name=M17 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
N 0 -400 940 -400 {}
N 220 -330 220 -400 {}
N 460 -330 460 -400 {}
N 660 -330 660 -400 {}
N 940 -330 940 -400 {}
N 0 -460 2760 -460 {}
N 1120 -330 1120 -460 {}
N 1320 -330 1320 -460 {}
N 1640 -330 1640 -460 {}
N 1900 -330 1900 -460 {}
N 2360 -330 2360 -460 {}
N 2560 -330 2560 -460 {}
N 2760 -330 2760 -460 {}
N 0 300 1760 300 {}
N 220 90 220 300 {}
N 320 40 320 300 {}
N 460 90 460 300 {}
N 660 90 660 300 {}
N 800 90 800 300 {}
N 940 90 940 300 {}
N 1120 90 1120 300 {}
N 1320 90 1320 300 {}
N 1540 -10 1540 300 {}
N 1760 90 1760 300 {}
N 220 -300 220 -330 {}
N 460 -300 460 -330 {}
N 660 -300 660 -330 {}
N 940 -300 940 -330 {}
N 220 60 220 90 {}
N 460 60 460 90 {}
N 660 60 660 90 {}
N 800 60 800 90 {}
N 940 60 940 90 {}
N 1120 60 1120 90 {}
N 1320 60 1320 90 {}
N 1760 60 1760 90 {}
N 220 -170 228 -170 {}
N 228 -170 228 -125 {}
N 228 -125 258 -125 {}
C {lab_pin.sym} 258 -125 2 0 {name=l1 sig_type=std_logic lab=VIN}
N 660 -170 668 -170 {}
N 668 -170 668 -125 {}
N 668 -125 698 -125 {}
C {lab_pin.sym} 698 -125 2 0 {name=l2 sig_type=std_logic lab=VIN}
N 0 -120 100 -120 {}
N 100 -170 100 -120 {}
N 100 -120 100 60 {}
N 100 -170 180 -170 {}
N 100 60 180 60 {}
C {lab_pin.sym} 180 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 220 -270 220 -200 {}
C {lab_wire.sym} 220 -235 0 0 {name=l4 sig_type=std_logic lab=delay_m}
N 220 -140 220 -20 {}
N 220 -20 220 30 {}
N 220 -20 320 -20 {}
N 320 -20 420 -20 {}
C {lab_wire.sym} 270 -20 0 0 {name=l5 sig_type=std_logic lab=delay}
N 420 -300 420 -20 {}
N 420 -20 420 60 {}
N 460 -270 460 -100 {}
N 460 -100 460 30 {}
N 460 -100 560 -100 {}
C {lab_wire.sym} 510 -100 0 0 {name=l6 sig_type=std_logic lab=pull_late}
N 560 -300 560 -100 {}
N 560 -100 560 60 {}
N 560 -300 620 -300 {}
N 560 60 620 60 {}
C {lab_pin.sym} 620 -170 0 0 {name=l7 sig_type=std_logic lab=PULL_HOLD}
N 760 60 750 60 {}
N 750 60 750 150 {}
C {lab_pin.sym} 750 150 0 0 {name=l8 sig_type=std_logic lab=PULL_HOLD}
N 660 -270 660 -200 {}
C {lab_wire.sym} 660 -235 0 0 {name=l9 sig_type=std_logic lab=late_m}
N 660 -140 660 -20 {}
N 660 -20 660 30 {}
N 660 -20 800 -20 {}
N 800 -20 800 30 {}
N 800 -20 900 -20 {}
C {lab_wire.sym} 730 -20 0 0 {name=l10 sig_type=std_logic lab=late_b}
N 900 -300 900 -20 {}
N 900 -20 900 60 {}
N 940 -270 940 -100 {}
N 940 -100 940 30 {}
N 940 -100 1080 -100 {}
N 1080 -100 1080 60 {}
C {lab_wire.sym} 1010 -100 0 0 {name=l11 sig_type=std_logic lab=late}
N 1120 -300 1112 -300 {}
N 1112 -300 1112 -255 {}
N 1112 -255 1082 -255 {}
C {lab_pin.sym} 1082 -255 0 0 {name=l12 sig_type=std_logic lab=well}
N 1320 -300 1328 -300 {}
N 1328 -300 1328 -255 {}
N 1328 -255 1358 -255 {}
C {lab_pin.sym} 1358 -255 2 0 {name=l13 sig_type=std_logic lab=well}
N 1160 -300 1180 -300 {}
N 1180 -300 1260 -220 {}
N 1260 -220 1320 -220 {}
N 1280 -300 1260 -300 {}
N 1260 -300 1180 -220 {}
N 1180 -220 1120 -220 {}
N 1120 -270 1120 -220 {}
N 1120 -220 1120 30 {}
N 1320 -270 1320 -220 {}
N 1320 -220 1320 30 {}
C {lab_wire.sym} 1120 -120 3 0 {name=l14 sig_type=std_logic lab=latch}
C {lab_wire.sym} 1320 -120 3 0 {name=l15 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1360 60 2 0 {name=l16 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1460 -180 2 0 {name=l17 sig_type=std_logic lab=latch}
N 1460 -120 1460 -100 {}
N 1460 -100 1540 -100 {}
N 1540 -100 1640 -100 {}
N 1640 -100 1760 -100 {}
N 1540 -100 1540 -70 {}
C {lab_pin.sym} 1600 -300 0 0 {name=l18 sig_type=std_logic lab=hold}
N 1640 -300 1648 -300 {}
N 1648 -300 1648 -255 {}
N 1648 -255 1678 -255 {}
C {lab_pin.sym} 1678 -255 2 0 {name=l19 sig_type=std_logic lab=well}
N 1640 -270 1640 -100 {}
C {lab_pin.sym} 1720 60 0 0 {name=l20 sig_type=std_logic lab=PULL_HOLD}
N 1760 30 1760 -100 {}
C {lab_wire.sym} 1700 -100 0 0 {name=l21 sig_type=std_logic lab=gate}
N 1900 -300 1908 -300 {}
N 1908 -300 1908 -255 {}
N 1908 -255 1938 -255 {}
C {lab_pin.sym} 1938 -255 2 0 {name=l22 sig_type=std_logic lab=well}
C {lab_pin.sym} 1860 -300 0 0 {name=l23 sig_type=std_logic lab=gate}
N 1900 -270 1900 -200 {}
C {lab_pin.sym} 1900 -200 2 0 {name=l24 sig_type=std_logic lab=VIN}
N 2160 -300 2160 -270 {}
N 2360 -300 2360 -270 {}
N 2560 -300 2560 -270 {}
N 2760 -300 2760 -270 {}
N 2160 -330 2160 -360 {}
C {lab_pin.sym} 2160 -360 2 0 {name=l25 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2120 -300 0 0 {name=l26 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 2320 -300 0 0 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2520 -300 0 0 {name=l28 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2720 -300 0 0 {name=l29 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2900 -160 2 0 {name=l30 sig_type=std_logic lab=VIN}
N 3040 -40 3040 -20 {}
C {lab_pin.sym} 3040 -20 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 2160 -270 2160 -100 {}
N 2160 -100 2360 -100 {}
N 2360 -100 2560 -100 {}
N 2560 -100 2760 -100 {}
N 2760 -100 2900 -100 {}
N 2900 -100 3040 -100 {}
N 2360 -270 2360 -100 {}
N 2560 -270 2560 -100 {}
N 2760 -270 2760 -100 {}
C {lab_wire.sym} 2240 -100 0 0 {name=l32 sig_type=std_logic lab=well}
T {series current limit, sets
the release delay with C1,
45 to 85 ns, so that PULL_HOLD
takes over before the switch
opens at pump_en} 230 -385 0 0 0.2 0.2 {}
T {input} 230 -200 0 0 0.2 0.2 {}
T {weak and long, sets the
turn-on delay with C1} 230 105 0 0 0.2 0.2 {}
T {delay capacitor} 330 40 0 0 0.2 0.2 {}
T {restores a
sharp edge} 470 -255 0 0 0.2 0.2 {}
T {NOR of the delayed
enable and PULL_HOLD} 670 -255 0 0 0.2 0.2 {}
T {no delay, because the
pump has only just
started when PULL_HOLD
rises} 810 105 0 0 0.2 0.2 {}
T {restores a
sharp edge} 950 105 0 0 0.2 0.2 {}
T {shifter latch, M4 weak against M6} 1000 -420 0 0 0.2 0.2 {}
T {pulls the latch
low, hv for 2.4 V
on its drain} 1130 105 0 0 0.2 0.2 {}
T {releases
the switch} 1370 105 0 0 0.2 0.2 {}
T {RS 79 kohm and CS with the
switch gate, about 28 ns,
so VPUMP falls over 50 to 80 ns
and each Mp gate on Csp follows} 1345 -445 0 0 0.2 0.2 {}
T {CS 0.25 pF, sets the slope
in place of the bias-
dependent gate capacitance} 1560 10 0 0 0.2 0.2 {}
T {opens the switch
at once} 1650 -385 0 0 0.2 0.2 {}
T {PULL_HOLD turns the
switch on at once,
VPUMP is then at VIN} 1770 105 0 0 0.2 0.2 {}
T {restart switch,
about 390 ohm at slow
with VSG = 1.14 V} 1920 -250 0 0 0.2 0.2 {}
T {well to VIN while VIN
is above VPUMP
(power-up)} 2170 -240 0 0 0.2 0.2 {}
T {well to VPUMP while
the pump runs} 2370 -240 0 0 0.2 0.2 {}
T {holds the well on
VPUMP while the
switch is on} 2570 -240 0 0 0.2 0.2 {}
T {well to VPUMP while the
switch is off, long so
that the well lags a
VPUMP droop below VIN} 2770 -240 0 0 0.2 0.2 {}
T {drags the well up
with a fast VIN ramp
while M2 is below
threshold} 2860 -60 0 0 0.2 0.2 {}
T {estimate, n-well to
substrate, not in
the kit model} 3070 -60 0 0 0.2 0.2 {}
T {Restart pull-up from VPUMP to VIN} 1700 200 0 0 0.3 0.3 {}
