v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 80 0 0 {name=p1 lab=IN}
C {ipin.sym} 0 330 0 0 {name=p2 lab=PARK}
C {opin.sym} 1480 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} 0 -80 0 1 {name=p4 lab=VDRV}
C {iopin.sym} 0 260 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 160 0 0 {name=MN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.1218p ad=0.1218p ps=1.42u pd=1.42u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.348p ad=0.348p ps=2.98u pd=2.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.32p ad=1.92p ps=17.16u pd=8.96u}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 160 0 0 {name=MN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.58u pd=6.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=MP4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=4.8p ps=32.12u pd=21.92u}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 160 0 0 {name=MN4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.74p ad=1.74p ps=12.58u pd=12.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 160 0 0 {name=MHO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
N 160 0 160 -30 {}
N 160 160 160 190 {}
N 160 -30 160 -80 {}
N 160 190 160 260 {}
N 120 0 100 0 {}
N 100 0 100 80 {}
N 100 80 100 160 {}
N 100 160 120 160 {}
N 0 80 100 80 {}
N 160 30 160 80 {}
N 160 80 160 130 {}
T {light load on CLKA} 170 205 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 80 0 0 {name=l1 sig_type=std_logic lab=S1}
N 420 0 420 -30 {}
N 420 160 420 190 {}
N 420 -30 420 -80 {}
N 420 190 420 260 {}
N 380 0 360 0 {}
N 360 0 360 80 {}
N 360 80 360 160 {}
N 360 160 380 160 {}
N 160 80 360 80 {}
N 420 30 420 80 {}
N 420 80 420 130 {}
T {taper about 3} 430 205 0 0 0.2 0.2 {}
C {lab_wire.sym} 460 80 0 0 {name=l2 sig_type=std_logic lab=S2}
N 680 0 680 -30 {}
N 680 160 680 190 {}
N 680 -30 680 -80 {}
N 680 190 680 260 {}
N 640 0 620 0 {}
N 620 0 620 80 {}
N 620 80 620 160 {}
N 620 160 640 160 {}
N 420 80 620 80 {}
N 680 30 680 80 {}
N 680 80 680 130 {}
T {taper about 2.5} 690 205 0 0 0.2 0.2 {}
C {lab_wire.sym} 720 80 0 0 {name=l3 sig_type=std_logic lab=S3}
N 940 0 940 -30 {}
N 940 160 940 190 {}
N 940 -30 940 -80 {}
N 940 190 940 260 {}
N 900 0 880 0 {}
N 880 0 880 80 {}
N 880 80 880 160 {}
N 880 160 900 160 {}
N 680 80 880 80 {}
N 940 30 940 80 {}
N 940 80 940 130 {}
T {PMOS sized for the droop after
power-up at tt, where it sets the
pump's current at low VDRV. Edges
130 to 150 ps at tt.} 950 195 0 0 0.2 0.2 {}
N 1240 160 1240 190 {}
N 1240 190 1240 260 {}
N 940 80 1240 80 {}
N 1240 80 1480 80 {}
N 1240 130 1240 80 {}
C {lab_pin.sym} 1200 160 0 0 {name=l4 sig_type=std_logic lab=PARK}
T {holds the plate at ground
while parked. Without it a
VIN ramp lifts the plate
with P and forward-biases
the MP4 drain into VDRV
by 0.6 V.} 1330 110 0 0 0.2 0.2 {}
N 0 -80 160 -80 {}
N 160 -80 420 -80 {}
N 420 -80 680 -80 {}
N 680 -80 940 -80 {}
N 0 260 160 260 {}
N 160 260 420 260 {}
N 420 260 680 260 {}
N 680 260 940 260 {}
N 940 260 1240 260 {}
T {Plate clock driver} 0 -60 0 0 0.3 0.3 {}
