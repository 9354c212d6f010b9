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
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -300 0 0 {name=M1 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=11.6p ad=8.7p ps=82.32u pd=61.74u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -300 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -300 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -300 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -300 0 0 {name=M13 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 3200 -130 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {capa.sym} 3340 -70 0 0 {name=C2 m=1 value=60f footprint=1206 device="estimate"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -300 0 1 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 60 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 60 0 1 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M18 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -170 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 190 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 320 10 0 0 {name=C1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 60 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/rppd.sym} 1760 -150 0 0 {name=RS w=0.5e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1840 -40 0 0 {name=CS model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -300 0 0 {name=M16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 60 0 0 {name=M17 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=1.16p ps=8.58u pd=8.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -40 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -40 0 1 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 60 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 190 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
N 0 -400 1240 -400 {}
N 220 -330 220 -400 {}
N 460 -330 460 -400 {}
N 660 -330 660 -400 {}
N 1240 -330 1240 -400 {}
N 0 -460 3060 -460 {}
N 1420 -330 1420 -460 {}
N 1620 -330 1620 -460 {}
N 1940 -330 1940 -460 {}
N 2200 -330 2200 -460 {}
N 2660 -330 2660 -460 {}
N 2860 -330 2860 -460 {}
N 3060 -330 3060 -460 {}
N 0 300 2060 300 {}
N 320 40 320 300 {}
N 460 90 460 300 {}
N 660 90 660 300 {}
N 800 90 800 300 {}
N 1240 90 1240 300 {}
N 1420 90 1420 300 {}
N 1620 90 1620 300 {}
N 1840 -10 1840 300 {}
N 2060 90 2060 300 {}
N 220 -300 220 -330 {}
N 460 -300 460 -330 {}
N 660 -300 660 -330 {}
N 1240 -300 1240 -330 {}
N 460 60 460 90 {}
N 660 60 660 90 {}
N 800 60 800 90 {}
N 1240 60 1240 90 {}
N 1420 60 1420 90 {}
N 1620 60 1620 90 {}
N 2060 60 2060 90 {}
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
N 1240 -270 1240 -100 {}
N 1240 -100 1240 30 {}
N 1240 -100 1380 -100 {}
N 1380 -100 1380 60 {}
C {lab_wire.sym} 1310 -100 0 0 {name=l11 sig_type=std_logic lab=late}
N 1420 -300 1412 -300 {}
N 1412 -300 1412 -255 {}
N 1412 -255 1382 -255 {}
C {lab_pin.sym} 1382 -255 0 0 {name=l12 sig_type=std_logic lab=well}
N 1620 -300 1628 -300 {}
N 1628 -300 1628 -255 {}
N 1628 -255 1658 -255 {}
C {lab_pin.sym} 1658 -255 2 0 {name=l13 sig_type=std_logic lab=well}
N 1460 -300 1480 -300 {}
N 1480 -300 1560 -220 {}
N 1560 -220 1620 -220 {}
N 1580 -300 1560 -300 {}
N 1560 -300 1480 -220 {}
N 1480 -220 1420 -220 {}
N 1420 -270 1420 -220 {}
N 1420 -220 1420 30 {}
N 1620 -270 1620 -220 {}
N 1620 -220 1620 30 {}
C {lab_wire.sym} 1420 -120 3 0 {name=l14 sig_type=std_logic lab=latch}
C {lab_wire.sym} 1620 -120 3 0 {name=l15 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1660 60 2 0 {name=l16 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1760 -180 2 0 {name=l17 sig_type=std_logic lab=latch}
N 1760 -120 1760 -100 {}
N 1760 -100 1840 -100 {}
N 1840 -100 1940 -100 {}
N 1940 -100 2060 -100 {}
N 1840 -100 1840 -70 {}
C {lab_pin.sym} 1900 -300 0 0 {name=l18 sig_type=std_logic lab=hold}
N 1940 -300 1948 -300 {}
N 1948 -300 1948 -255 {}
N 1948 -255 1978 -255 {}
C {lab_pin.sym} 1978 -255 2 0 {name=l19 sig_type=std_logic lab=well}
N 1940 -270 1940 -100 {}
C {lab_pin.sym} 2020 60 0 0 {name=l20 sig_type=std_logic lab=PULL_HOLD}
N 2060 30 2060 -100 {}
C {lab_wire.sym} 2000 -100 0 0 {name=l21 sig_type=std_logic lab=gate}
N 2200 -300 2208 -300 {}
N 2208 -300 2208 -255 {}
N 2208 -255 2238 -255 {}
C {lab_pin.sym} 2238 -255 2 0 {name=l22 sig_type=std_logic lab=well}
C {lab_pin.sym} 2160 -300 0 0 {name=l23 sig_type=std_logic lab=gate}
N 2200 -270 2200 -200 {}
C {lab_pin.sym} 2200 -200 2 0 {name=l24 sig_type=std_logic lab=VIN}
N 2460 -300 2460 -270 {}
N 2660 -300 2660 -270 {}
N 2860 -300 2860 -270 {}
N 3060 -300 3060 -270 {}
N 2460 -330 2460 -360 {}
C {lab_pin.sym} 2460 -360 2 0 {name=l25 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2420 -300 0 0 {name=l26 sig_type=std_logic lab=VPUMP}
C {lab_pin.sym} 2620 -300 0 0 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2820 -300 0 0 {name=l28 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3020 -300 0 0 {name=l29 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3200 -160 2 0 {name=l30 sig_type=std_logic lab=VIN}
N 3340 -40 3340 -20 {}
C {lab_pin.sym} 3340 -20 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 2460 -270 2460 -100 {}
N 2460 -100 2660 -100 {}
N 2660 -100 2860 -100 {}
N 2860 -100 3060 -100 {}
N 3060 -100 3200 -100 {}
N 3200 -100 3340 -100 {}
N 2660 -270 2660 -100 {}
N 2860 -270 2860 -100 {}
N 3060 -270 3060 -100 {}
C {lab_wire.sym} 2540 -100 0 0 {name=l32 sig_type=std_logic lab=well}
N 220 60 228 60 {}
N 228 60 228 105 {}
N 228 105 258 105 {}
C {lab_pin.sym} 258 105 2 0 {name=l33 sig_type=std_logic lab=VSS}
N 220 90 220 160 {}
C {lab_wire.sym} 220 125 0 0 {name=l34 sig_type=std_logic lab=delay_n}
C {lab_pin.sym} 180 190 0 0 {name=l35 sig_type=std_logic lab=VIN}
N 220 190 220 220 {}
N 220 220 220 300 {}
N 660 -140 660 -70 {}
N 660 -100 940 -100 {}
N 940 -100 940 -70 {}
C {lab_wire.sym} 760 -100 0 0 {name=l36 sig_type=std_logic lab=late_n}
C {lab_pin.sym} 620 -40 0 0 {name=l37 sig_type=std_logic lab=PULL_EN}
N 660 -40 668 -40 {}
N 668 -40 668 -5 {}
N 668 -5 698 -5 {}
C {lab_pin.sym} 698 -5 2 0 {name=l38 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 -40 2 0 {name=l39 sig_type=std_logic lab=late}
N 940 -40 932 -40 {}
N 932 -40 932 -5 {}
N 932 -5 902 -5 {}
C {lab_pin.sym} 902 -5 0 0 {name=l45 sig_type=std_logic lab=VIN}
N 940 -10 940 10 {}
N 660 -10 660 10 {}
N 660 10 660 30 {}
N 660 10 800 10 {}
N 800 10 940 10 {}
N 940 10 1040 10 {}
N 1040 10 1200 10 {}
N 800 10 800 30 {}
N 1040 10 1040 30 {}
C {lab_wire.sym} 1120 10 0 0 {name=l40 sig_type=std_logic lab=late_b}
N 1200 -300 1200 10 {}
N 1200 10 1200 60 {}
C {lab_pin.sym} 1000 60 0 0 {name=l41 sig_type=std_logic lab=PULL_EN}
N 1040 60 1048 60 {}
N 1048 60 1048 105 {}
N 1048 105 1078 105 {}
C {lab_pin.sym} 1078 105 2 0 {name=l42 sig_type=std_logic lab=VSS}
N 1040 90 1040 160 {}
C {lab_wire.sym} 1040 125 0 0 {name=l43 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 1000 190 0 0 {name=l44 sig_type=std_logic lab=late}
N 1040 190 1040 220 {}
N 1040 220 1040 300 {}
T {M23 and M26 keep the switch
on when PULL_EN returns while
PULL_HOLD holds it, M25 and M27
let the delayed enable act alone
from the released state} 1070 -250 0 0 0.2 0.2 {}
T {series current limit, sets
the release delay with C1,
64 to 72 ns, so that PULL_HOLD
takes over before the switch
opens at pump_en} 230 -385 0 0 0.2 0.2 {}
T {input} 230 -200 0 0 0.2 0.2 {}
T {short input, so that its channel
charge barely kicks delay below
ground as PULL_EN falls} 230 118 0 0 0.2 0.2 {}
T {weak and long, sets the
turn-on delay with C1} 230 232 0 0 0.2 0.2 {}
T {delay capacitor,
sets both delays} 330 40 0 0 0.2 0.2 {}
T {restores a
sharp edge} 470 -255 0 0 0.2 0.2 {}
T {NOR of the delayed
enable, PULL_HOLD and
PULL_EN with late} 670 -255 0 0 0.2 0.2 {}
T {no delay, because the
pump has only just
started when PULL_HOLD
rises} 810 105 0 0 0.2 0.2 {}
T {restores a
sharp edge} 1250 105 0 0 0.2 0.2 {}
T {shifter latch, M4 weak against M6} 1300 -420 0 0 0.2 0.2 {}
T {pulls the latch
low, hv for 2.4 V
on its drain} 1430 105 0 0 0.2 0.2 {}
T {releases
the switch} 1670 105 0 0 0.2 0.2 {}
T {RS 79 kohm and CS with the
switch gate, about 28 ns,
so VPUMP falls over 50 to 80 ns
and each Mp gate on Csp follows} 1645 -445 0 0 0.2 0.2 {}
T {CS 0.25 pF, sets the slope
in place of the bias-
dependent gate capacitance} 1860 10 0 0 0.2 0.2 {}
T {opens the switch
at once} 1950 -385 0 0 0.2 0.2 {}
T {PULL_HOLD turns the
switch on at once,
VPUMP is then at VIN} 2070 105 0 0 0.2 0.2 {}
T {restart switch,
about 390 ohm at slow
with VSG = 1.14 V} 2220 -250 0 0 0.2 0.2 {}
T {well to VIN while VIN
is above VPUMP
(power-up)} 2470 -240 0 0 0.2 0.2 {}
T {well to VPUMP while
the pump runs} 2670 -240 0 0 0.2 0.2 {}
T {holds the well on
VPUMP while the
switch is on} 2870 -240 0 0 0.2 0.2 {}
T {well to VPUMP while the
switch is off, long so
that the well lags a
VPUMP droop below VIN} 3070 -240 0 0 0.2 0.2 {}
T {drags the well up
with a fast VIN ramp
while M2 is below
threshold} 3160 -60 0 0 0.2 0.2 {}
T {estimate, n-well to
substrate, not in
the kit model} 3370 -60 0 0 0.2 0.2 {}
T {Restart pull-up from VPUMP to VIN} 2000 200 0 0 0.3 0.3 {}
