v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -95 0 0 {name=p1 lab=EN}
C {iopin.sym} 0 -360 0 1 {name=p2 lab=VIN}
C {iopin.sym} 1740 -120 0 0 {name=p3 lab=VDRV}
C {opin.sym} 2740 -20 0 0 {name=p4 lab=PARK}
C {opin.sym} 3300 -20 0 0 {name=p5 lab=PULL_HOLD}
C {iopin.sym} 0 300 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -250 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -250 0 0 {name=MH l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=25p ad=24p ps=125u pd=104.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -250 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/rppd.sym} 620 100 0 1 {name=RG w=0.5e-6 l=280e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 720 -150 0 0 {name=CM model=cap_cmim w=44.6e-6 l=44.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 -110 0 0 {name=CK model=cap_cmim w=29.9e-6 l=29.9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -90 0 0 {name=CN model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 -90 0 0 {name=CD1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 -90 0 0 {name=CD2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1600 -90 0 0 {name=RD w=0.5e-6 l=49e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 60 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=MCP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -110 0 0 {name=MCP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 60 0 0 {name=MCN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 60 0 0 {name=MCN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 60 0 0 {name=MCL l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -250 0 0 {name=MHP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -110 0 0 {name=MHP2 l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.435p ad=0.435p ps=3.58u pd=3.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 60 0 0 {name=MHN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 60 0 0 {name=MHN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
N 180 -250 180 -280 {}
N 180 60 180 90 {}
N 140 -250 120 -250 {}
N 120 -250 120 -95 {}
N 120 -95 120 60 {}
N 120 60 140 60 {}
N 0 -95 120 -95 {}
N 180 -220 180 -80 {}
N 180 -80 180 30 {}
N 180 -80 540 -80 {}
C {lab_wire.sym} 300 -80 0 0 {name=l1 sig_type=std_logic lab=ENB}
N 460 -250 460 -280 {}
N 880 -250 880 -280 {}
N 460 -220 460 -200 {}
N 460 -200 620 -200 {}
N 840 -250 620 -250 {}
N 620 -250 620 -200 {}
N 620 -200 620 -180 {}
N 620 -180 620 -140 {}
N 620 -140 620 70 {}
N 620 -180 720 -180 {}
N 620 -140 540 -140 {}
N 540 -80 540 -80 {}
N 880 -220 880 -120 {}
N 720 -120 880 -120 {}
C {lab_wire.sym} 560 -200 0 0 {name=l2 sig_type=std_logic lab=GH}
C {lab_pin.sym} 420 -250 0 0 {name=l3 sig_type=std_logic lab=EN}
N 620 200 620 230 {}
N 620 130 620 170 {}
C {lab_wire.sym} 620 150 0 0 {name=l4 sig_type=std_logic lab=GR}
C {lab_pin.sym} 580 200 0 0 {name=l5 sig_type=std_logic lab=EN}
N 880 -120 1000 -120 {}
N 1000 -120 1200 -120 {}
N 1200 -120 1400 -120 {}
N 1400 -120 1600 -120 {}
N 1600 -120 1740 -120 {}
N 1000 -60 1000 -30 {}
C {lab_pin.sym} 1000 -30 2 0 {name=l6 sig_type=std_logic lab=EN}
N 1600 60 1600 90 {}
N 1600 -60 1600 30 {}
C {lab_wire.sym} 1600 0 0 0 {name=l7 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1560 60 0 0 {name=l8 sig_type=std_logic lab=ENB}
N 2220 -250 2220 -280 {}
N 2220 60 2220 90 {}
N 2420 60 2420 90 {}
N 2220 -110 2228 -110 {}
N 2228 -110 2228 -65 {}
N 2228 -65 2258 -65 {}
C {lab_pin.sym} 2258 -65 2 0 {name=l9 sig_type=std_logic lab=VIN}
N 2220 -220 2220 -140 {}
C {lab_wire.sym} 2220 -170 0 0 {name=l10 sig_type=std_logic lab=PARKM}
N 2220 -80 2220 -20 {}
N 2220 -20 2220 30 {}
N 2220 -20 2420 -20 {}
N 2420 -20 2580 -20 {}
N 2580 -20 2740 -20 {}
N 2420 30 2420 -20 {}
C {lab_pin.sym} 2180 -250 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2180 -110 0 0 {name=l12 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2180 60 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2380 60 0 0 {name=l14 sig_type=std_logic lab=VDRV}
N 2620 60 2620 90 {}
N 2580 60 2580 60 {}
N 2580 60 2580 -20 {}
N 2620 30 2620 0 {}
C {lab_pin.sym} 2620 0 2 0 {name=l15 sig_type=std_logic lab=VDRV}
N 2960 -250 2960 -280 {}
N 2960 60 2960 90 {}
N 3160 60 3160 90 {}
N 2960 -110 2968 -110 {}
N 2968 -110 2968 -65 {}
N 2968 -65 2998 -65 {}
C {lab_pin.sym} 2998 -65 2 0 {name=l16 sig_type=std_logic lab=VIN}
N 2960 -220 2960 -140 {}
C {lab_wire.sym} 2960 -170 0 0 {name=l17 sig_type=std_logic lab=HOLDM}
N 2960 -80 2960 -20 {}
N 2960 -20 2960 30 {}
N 2960 -20 3160 -20 {}
N 3160 -20 3300 -20 {}
N 3160 30 3160 -20 {}
C {lab_pin.sym} 2920 -250 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2920 -110 0 0 {name=l19 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2920 60 0 0 {name=l20 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3120 60 0 0 {name=l21 sig_type=std_logic lab=VDRV}
N 0 -360 180 -360 {}
N 180 -360 460 -360 {}
N 460 -360 880 -360 {}
N 880 -360 2220 -360 {}
N 2220 -360 2960 -360 {}
N 180 -280 180 -360 {}
N 460 -280 460 -360 {}
N 880 -280 880 -360 {}
N 2220 -280 2220 -360 {}
N 2960 -280 2960 -360 {}
N 0 300 180 300 {}
N 180 300 620 300 {}
N 620 300 1200 300 {}
N 1200 300 1400 300 {}
N 1400 300 1600 300 {}
N 1600 300 2220 300 {}
N 2220 300 2420 300 {}
N 2420 300 2620 300 {}
N 2620 300 2960 300 {}
N 2960 300 3160 300 {}
N 180 90 180 300 {}
N 620 230 620 300 {}
N 1600 90 1600 300 {}
N 2220 90 2220 300 {}
N 2420 90 2420 300 {}
N 2620 90 2620 300 {}
N 2960 90 2960 300 {}
N 3160 90 3160 300 {}
N 1200 -60 1200 300 {}
N 1400 -60 1400 300 {}
T {drives the
kick cap} 190 -205 0 0 0.2 0.2 {}
T {minimum} 190 105 0 0 0.2 0.2 {}
T {turns header
off at once} 370 -320 0 0 0.2 0.2 {}
T {header, about 30 ohm
when fully on} 890 -205 0 0 0.2 0.2 {}
T {no static current
while parked} 630 245 0 0 0.2 0.2 {}
T {RG about 145 kohm, rppd for a small spread,
sets the ramp current. A 115 kohm ramp
charged Cf fast enough at the fast corner
to put P 0.41 V above VPUMP.} 640 60 0 0 0.2 0.2 {}
T {CM 3 pF Miller cap,
ramp near 0.75 us at tt} 650 -210 0 0 0.2 0.2 {}
T {CK 1.35 pF kick, takes GH
near the header threshold} 330 -160 0 0 0.2 0.2 {}
T {CN 0.9 pF, returns the charge that
the kick pulls from VDRV through CM.
Without it VDRV fell to -0.19 V.
EN leads ENB, so VDRV first rises
a little.} 970 10 0 0 0.2 0.2 {}
T {2 pF units,
charge for plate edges} 1210 -20 0 0 0.2 0.2 {}
T {about 25 kohm, rppd,
discharge tau 180 to 230 ns} 1630 -25 0 0 0.2 0.2 {}
T {switch only,
RD sets tau} 1610 105 0 0 0.2 0.2 {}
T {series pull-up} 2230 -300 0 0 0.2 0.2 {}
T {weak, trips near
0.3 to 0.45 V} 2300 -135 0 0 0.2 0.2 {}
T {releases the clamp
at once on enable} 2230 105 0 0 0.2 0.2 {}
T {strong,
low trip} 2430 105 0 0 0.2 0.2 {}
T {grounds VDRV after the RD discharge
has done its part. The header leaks
about 1 uA at 105 C, which would hold
VDRV near 25 mV across RD. It is long,
so that the gate clocks and plates
can follow VDRV down.} 2630 105 0 0 0.2 0.2 {}
T {series pull-up} 2970 -300 0 0 0.2 0.2 {}
T {balanced against MHN2, so the trip
sits between the two thresholds,
near 0.6 V at every corner} 3040 -135 0 0 0.2 0.2 {}
T {drops the hold at
once when parked} 2970 105 0 0 0.2 0.2 {}
T {balanced
against MHP2} 3170 105 0 0 0.2 0.2 {}
T {Soft-start header for VDRV} 0 -330 0 0 0.3 0.3 {}
