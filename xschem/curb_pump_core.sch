v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1020 10 0 0 {name=p1 lab=P1}
C {iopin.sym} 2170 10 0 0 {name=p2 lab=P2}
C {ipin.sym} -60 200 0 0 {name=p3 lab=CLKN1}
C {ipin.sym} 1090 200 0 0 {name=p4 lab=CLKN2}
C {ipin.sym} -60 80 0 0 {name=p5 lab=CLKP1}
C {ipin.sym} 1090 80 0 0 {name=p6 lab=CLKP2}
C {ipin.sym} 0 460 0 0 {name=p7 lab=PARK}
C {iopin.sym} 0 340 0 1 {name=p8 lab=VIN}
C {iopin.sym} 0 -320 0 1 {name=p9 lab=VPUMP}
C {iopin.sym} 0 500 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 240 0 0 {name=MN1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=4.8p ps=32.12u pd=21.92u}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 1 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/cap_cmim.sym} 80 170 0 0 {name=CSN1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -220 0 0 {name=MP1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=10.1p ad=9.6p ps=54.04u pd=43.84u}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 1 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/cap_cmim.sym} 80 -90 0 0 {name=CSP1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -20 0 0 {name=MKP1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -220 0 0 {name=MDP1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -20 0 0 {name=MKG1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -220 0 0 {name=MRP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 240 0 0 {name=MN2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=4.8p ps=32.12u pd=21.92u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 240 0 1 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/cap_cmim.sym} 1230 170 0 0 {name=CSN2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2010 -220 0 0 {name=MP2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=10.1p ad=9.6p ps=54.04u pd=43.84u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -220 0 1 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/cap_cmim.sym} 1230 -90 0 0 {name=CSP2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1370 -20 0 0 {name=MKP2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1630 -220 0 0 {name=MDP2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 -20 0 0 {name=MKG2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1490 -220 0 0 {name=MRP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
N 680 -220 680 -250 {}
N 880 -220 880 -250 {}
N 680 -250 680 -320 {}
N 880 -250 880 -320 {}
N 720 -220 740 -220 {}
N 740 -220 820 -120 {}
N 820 -120 880 -120 {}
N 840 -220 820 -220 {}
N 820 -220 740 -120 {}
N 740 -120 680 -120 {}
N 680 -190 680 -120 {}
N 680 270 680 340 {}
N 880 270 880 340 {}
N 680 240 672 240 {}
N 672 240 672 285 {}
N 672 285 642 285 {}
C {lab_pin.sym} 642 285 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 880 240 888 240 {}
N 888 240 888 285 {}
N 888 285 918 285 {}
C {lab_pin.sym} 918 285 2 0 {name=l2 sig_type=std_logic lab=VSS}
N 720 240 740 240 {}
N 740 240 820 140 {}
N 820 140 880 140 {}
N 840 240 820 240 {}
N 820 240 740 140 {}
N 740 140 680 140 {}
N 680 210 680 140 {}
N 880 -190 880 -120 {}
N 880 -120 880 10 {}
N 880 10 880 140 {}
N 880 140 880 210 {}
N 880 10 1020 10 {}
N 500 -220 500 -250 {}
N 500 -250 500 -320 {}
N 460 -220 440 -220 {}
N 440 -220 440 -120 {}
N 500 -190 500 -120 {}
N 500 -20 500 10 {}
N 500 -50 500 -120 {}
N 500 10 500 30 {}
N 500 30 530 30 {}
C {lab_pin.sym} 530 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -20 0 0 {name=l4 sig_type=std_logic lab=PARK}
N 240 -50 240 -120 {}
N 240 -20 248 -20 {}
N 248 -20 248 30 {}
N 248 30 278 30 {}
C {lab_pin.sym} 278 30 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -20 0 0 {name=l6 sig_type=std_logic lab=VIN}
N 80 -60 80 80 {}
N 240 10 240 80 {}
N -60 80 80 80 {}
N 80 80 240 80 {}
N 80 200 -60 200 {}
N 80 -120 240 -120 {}
N 240 -120 440 -120 {}
N 440 -120 500 -120 {}
N 500 -120 680 -120 {}
N 80 140 680 140 {}
C {lab_wire.sym} 190 -120 0 0 {name=l7 sig_type=std_logic lab=GP1}
C {lab_wire.sym} 190 140 0 0 {name=l8 sig_type=std_logic lab=GN1}
T {Half 1} -60 -420 0 0 0.3 0.3 {}
T {MP1 transfer,
about 100 ohm} 890 -180 0 0 0.2 0.2 {}
T {MSP1 holds GP1 at VPUMP
while P1 is low} 710 -90 0 0 0.2 0.2 {}
T {MSN1 holds GN1 at VIN
while P1 is high} 710 60 0 0 0.2 0.2 {}
T {MN1 pre-charge,
sized for body effect} 890 290 0 0 0.2 0.2 {}
T {weak diode, parks GP1 one
threshold below VPUMP} 510 -180 0 0 0.2 0.2 {}
T {pulls GP1 down once VDRV has drained,
so MP1 conducts from the first
restart edge. PARK rises only after
the pull has taken VPUMP to VIN,
so MP1 sees at most VIN. Weak,
so GP1 parks near MRP1's level
and does not rise when PARK falls} 510 50 0 0 0.2 0.2 {}
T {hv keeper, a few uA,
GP1 follows CLKP1
in a long park} 250 100 0 0 0.2 0.2 {}
T {1 pF, GP1 swing
near 0.9 of VDRV} -60 -40 0 0 0.2 0.2 {}
T {0.5 pF, GN1 swing
near 0.9 of VDRV} -60 230 0 0 0.2 0.2 {}
N 1830 -220 1830 -250 {}
N 2030 -220 2030 -250 {}
N 1830 -250 1830 -320 {}
N 2030 -250 2030 -320 {}
N 1870 -220 1890 -220 {}
N 1890 -220 1970 -120 {}
N 1970 -120 2030 -120 {}
N 1990 -220 1970 -220 {}
N 1970 -220 1890 -120 {}
N 1890 -120 1830 -120 {}
N 1830 -190 1830 -120 {}
N 1830 270 1830 340 {}
N 2030 270 2030 340 {}
N 1830 240 1822 240 {}
N 1822 240 1822 285 {}
N 1822 285 1792 285 {}
C {lab_pin.sym} 1792 285 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 2030 240 2038 240 {}
N 2038 240 2038 285 {}
N 2038 285 2068 285 {}
C {lab_pin.sym} 2068 285 2 0 {name=l10 sig_type=std_logic lab=VSS}
N 1870 240 1890 240 {}
N 1890 240 1970 140 {}
N 1970 140 2030 140 {}
N 1990 240 1970 240 {}
N 1970 240 1890 140 {}
N 1890 140 1830 140 {}
N 1830 210 1830 140 {}
N 2030 -190 2030 -120 {}
N 2030 -120 2030 10 {}
N 2030 10 2030 140 {}
N 2030 140 2030 210 {}
N 2030 10 2170 10 {}
N 1650 -220 1650 -250 {}
N 1650 -250 1650 -320 {}
N 1610 -220 1590 -220 {}
N 1590 -220 1590 -120 {}
N 1650 -190 1650 -120 {}
N 1650 -20 1650 10 {}
N 1650 -50 1650 -120 {}
N 1650 10 1650 30 {}
N 1650 30 1680 30 {}
C {lab_pin.sym} 1680 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1610 -20 0 0 {name=l12 sig_type=std_logic lab=PARK}
N 1390 -50 1390 -120 {}
N 1390 -20 1398 -20 {}
N 1398 -20 1398 30 {}
N 1398 30 1428 30 {}
C {lab_pin.sym} 1428 30 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 -20 0 0 {name=l14 sig_type=std_logic lab=VIN}
N 1230 -60 1230 80 {}
N 1390 10 1390 80 {}
N 1090 80 1230 80 {}
N 1230 80 1390 80 {}
N 1230 200 1090 200 {}
N 1230 -120 1390 -120 {}
N 1390 -120 1590 -120 {}
N 1590 -120 1650 -120 {}
N 1650 -120 1830 -120 {}
N 1230 140 1830 140 {}
C {lab_wire.sym} 1340 -120 0 0 {name=l15 sig_type=std_logic lab=GP2}
C {lab_wire.sym} 1340 140 0 0 {name=l16 sig_type=std_logic lab=GN2}
T {Half 2} 1090 -420 0 0 0.3 0.3 {}
T {MP2 transfer,
about 100 ohm} 2040 -180 0 0 0.2 0.2 {}
T {MSP2 holds GP2 at VPUMP
while P2 is low} 1860 -90 0 0 0.2 0.2 {}
T {MSN2 holds GN2 at VIN
while P2 is high} 1860 60 0 0 0.2 0.2 {}
T {MN2 pre-charge,
sized for body effect} 2040 290 0 0 0.2 0.2 {}
T {weak diode, parks GP2 one
threshold below VPUMP} 1660 -180 0 0 0.2 0.2 {}
T {pulls GP2 down once VDRV has drained,
so MP2 conducts from the first
restart edge. PARK rises only after
the pull has taken VPUMP to VIN,
so MP2 sees at most VIN. Weak,
so GP2 parks near MRP2's level
and does not rise when PARK falls} 1660 50 0 0 0.2 0.2 {}
T {hv keeper, a few uA,
GP2 follows CLKP2
in a long park} 1400 100 0 0 0.2 0.2 {}
T {1 pF, GP2 swing
near 0.9 of VDRV} 1090 -40 0 0 0.2 0.2 {}
T {0.5 pF, GN2 swing
near 0.9 of VDRV} 1090 230 0 0 0.2 0.2 {}
N 0 -320 500 -320 {}
N 500 -320 680 -320 {}
N 680 -320 880 -320 {}
N 880 -320 1650 -320 {}
N 1650 -320 1830 -320 {}
N 1830 -320 2030 -320 {}
N 0 340 680 340 {}
N 680 340 880 340 {}
N 880 340 1830 340 {}
N 1830 340 2030 340 {}
N 360 -250 360 -320 {}
N 360 -190 360 -120 {}
N 360 -220 368 -220 {}
N 368 -220 368 -160 {}
N 368 -160 398 -160 {}
C {lab_pin.sym} 398 -160 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -220 0 0 {name=l93 sig_type=std_logic lab=GN1}
N 1510 -250 1510 -320 {}
N 1510 -190 1510 -120 {}
N 1510 -220 1518 -220 {}
N 1518 -220 1518 -160 {}
N 1518 -160 1548 -160 {}
C {lab_pin.sym} 1548 -160 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 -220 0 0 {name=l95 sig_type=std_logic lab=GN2}
T {hv refresh of GP1 in start-up:
up to GN1 less a threshold in
pre-charge, not below VIN less
a threshold in transfer. Off once
VPUMP is up, so the settled pump
is unchanged} 250 -430 0 0 0.2 0.2 {}
T {hv refresh of GP2 in start-up:
up to GN2 less a threshold in
pre-charge, not below VIN less
a threshold in transfer. Off once
VPUMP is up, so the settled pump
is unchanged} 1400 -430 0 0 0.2 0.2 {}
