v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 440 0 0 {name=p1 lab=CLKIN1}
C {ipin.sym} 0 480 0 0 {name=p2 lab=CLKIN2}
C {ipin.sym} 0 520 0 0 {name=p3 lab=RST_N}
C {opin.sym} 6000 130 0 0 {name=p4 lab=RST_LOGIC_N}
C {iopin.sym} 0 -100 0 1 {name=p5 lab=VIN}
C {iopin.sym} 0 360 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MS11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 90 0 0 {name=MS12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MS13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 270 0 0 {name=MS14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 60 0 0 {name=MS15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 180 0 0 {name=MS16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 220 90 2 0 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 180 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 135 0 0 {name=l3 sig_type=std_logic lab=CLKIN1}
C {lab_pin.sym} 360 90 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 60 2 0 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 360 150 2 0 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 180 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=l8 sig_type=std_logic lab=CLK1_B}
C {lab_pin.sym} 320 180 0 0 {name=l9 sig_type=std_logic lab=CLK1_B}
C {lab_wire.sym} 220 45 0 0 {name=l10 sig_type=std_logic lab=SP1}
C {lab_wire.sym} 220 225 0 0 {name=l11 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 440 135 2 0 {name=l12 sig_type=std_logic lab=CLK1_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=MS17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 210 0 0 {name=MS18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 520 135 0 0 {name=l13 sig_type=std_logic lab=CLK1_B}
C {lab_pin.sym} 660 135 2 0 {name=l14 sig_type=std_logic lab=CLK1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MS21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 90 0 0 {name=MS22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MS23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 270 0 0 {name=MS24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MS25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=MS26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 920 90 2 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 180 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 135 0 0 {name=l17 sig_type=std_logic lab=CLKIN2}
C {lab_pin.sym} 1060 90 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 60 2 0 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1060 150 2 0 {name=l20 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1080 180 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 0 0 {name=l22 sig_type=std_logic lab=CLK2_B}
C {lab_pin.sym} 1020 180 0 0 {name=l23 sig_type=std_logic lab=CLK2_B}
C {lab_wire.sym} 920 45 0 0 {name=l24 sig_type=std_logic lab=SP2}
C {lab_wire.sym} 920 225 0 0 {name=l25 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1140 135 2 0 {name=l26 sig_type=std_logic lab=CLK2_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 60 0 0 {name=MS27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 210 0 0 {name=MS28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {lab_pin.sym} 1220 135 0 0 {name=l27 sig_type=std_logic lab=CLK2_B}
C {lab_pin.sym} 1360 135 2 0 {name=l28 sig_type=std_logic lab=CLK2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MLP1 l=21u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MLN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 1680 150 0 0 {name=CL1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 160 0 0 {name=l30 sig_type=std_logic lab=CLK1}
C {lab_wire.sym} 1660 80 0 0 {name=l31 sig_type=std_logic lab=LOW1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 0 {name=MLP2 l=21u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 160 0 0 {name=MLN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 1940 150 0 0 {name=CL2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 160 0 0 {name=l33 sig_type=std_logic lab=CLK2}
C {lab_wire.sym} 1920 80 0 0 {name=l34 sig_type=std_logic lab=LOW2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 0 0 0 {name=MHP1 l=21u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 160 0 0 {name=MHN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 2200 150 0 0 {name=CH1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 0 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 160 0 0 {name=l36 sig_type=std_logic lab=CLK1_B}
C {lab_wire.sym} 2180 80 0 0 {name=l37 sig_type=std_logic lab=HIGH1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=MHP2 l=21u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 160 0 0 {name=MHN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/cap_cmim.sym} 2460 150 0 0 {name=CH2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2360 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 160 0 0 {name=l39 sig_type=std_logic lab=CLK2_B}
C {lab_wire.sym} 2440 80 0 0 {name=l40 sig_type=std_logic lab=HIGH2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -20 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 70 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 180 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 180 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_wire.sym} 2780 25 0 0 {name=l41 sig_type=std_logic lab=CLEAR_LOW_M}
C {lab_pin.sym} 2860 70 2 0 {name=l42 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2740 -20 0 0 {name=l43 sig_type=std_logic lab=LOW1}
C {lab_pin.sym} 2740 70 0 0 {name=l44 sig_type=std_logic lab=LOW2}
C {lab_pin.sym} 2740 180 0 0 {name=l45 sig_type=std_logic lab=LOW1}
C {lab_pin.sym} 2940 180 0 0 {name=l46 sig_type=std_logic lab=LOW2}
C {lab_pin.sym} 3060 130 2 0 {name=l47 sig_type=std_logic lab=CLEAR_LOW}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -20 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 70 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 180 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 180 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_wire.sym} 3220 25 0 0 {name=l48 sig_type=std_logic lab=CLEAR_HIGH_M}
C {lab_pin.sym} 3300 70 2 0 {name=l49 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3180 -20 0 0 {name=l50 sig_type=std_logic lab=HIGH1}
C {lab_pin.sym} 3180 70 0 0 {name=l51 sig_type=std_logic lab=HIGH2}
C {lab_pin.sym} 3180 180 0 0 {name=l52 sig_type=std_logic lab=HIGH1}
C {lab_pin.sym} 3380 180 0 0 {name=l53 sig_type=std_logic lab=HIGH2}
C {lab_pin.sym} 3500 130 2 0 {name=l54 sig_type=std_logic lab=CLEAR_HIGH}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -20 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -20 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 100 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 190 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 3740 100 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3660 145 0 0 {name=l56 sig_type=std_logic lab=LOST_M}
C {lab_pin.sym} 3620 -20 0 0 {name=l57 sig_type=std_logic lab=CLEAR_LOW}
C {lab_pin.sym} 3820 -20 0 0 {name=l58 sig_type=std_logic lab=CLEAR_HIGH}
C {lab_pin.sym} 3620 100 0 0 {name=l59 sig_type=std_logic lab=CLEAR_LOW}
C {lab_pin.sym} 3620 190 0 0 {name=l60 sig_type=std_logic lab=CLEAR_HIGH}
C {lab_pin.sym} 3940 40 2 0 {name=l61 sig_type=std_logic lab=LOST}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 60 0 0 {name=MF1 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.0435p ad=0.0435p ps=0.88u pd=0.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 210 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/cap_cmim.sym} 4200 200 0 0 {name=CF model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4060 135 0 0 {name=l62 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 4300 135 2 0 {name=l63 sig_type=std_logic lab=HELD_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 90 0 0 {name=MG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 180 0 0 {name=MG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 270 0 0 {name=MG4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 60 0 0 {name=MG5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 180 0 0 {name=MG6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 4520 90 2 0 {name=l64 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 4520 180 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 135 0 0 {name=l66 sig_type=std_logic lab=HELD_B}
C {lab_pin.sym} 4660 90 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4680 60 2 0 {name=l68 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 4660 150 2 0 {name=l69 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 4680 180 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 60 0 0 {name=l71 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 4620 180 0 0 {name=l72 sig_type=std_logic lab=HELD}
C {lab_wire.sym} 4520 45 0 0 {name=l73 sig_type=std_logic lab=SP3}
C {lab_wire.sym} 4520 225 0 0 {name=l74 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 4740 135 2 0 {name=l75 sig_type=std_logic lab=HELD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4980 60 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 210 0 0 {name=MH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 4940 135 0 0 {name=l76 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 5080 135 2 0 {name=l77 sig_type=std_logic lab=RST_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -20 0 0 {name=ME1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 70 0 0 {name=ME2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 180 0 0 {name=ME3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 180 0 0 {name=ME4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_wire.sym} 5420 25 0 0 {name=l78 sig_type=std_logic lab=OUT_M}
C {lab_pin.sym} 5500 70 2 0 {name=l79 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 5380 -20 0 0 {name=l80 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 5380 70 0 0 {name=l81 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 5380 180 0 0 {name=l82 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 5580 180 0 0 {name=l83 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 5700 130 2 0 {name=l84 sig_type=std_logic lab=RST_LOGIC_N}
N 220 -30 220 0 {}
N 220 -100 220 -30 {}
N 220 30 220 45 {}
N 220 45 220 60 {}
N 220 120 220 135 {}
N 220 135 220 150 {}
N 220 210 220 225 {}
N 220 225 220 240 {}
N 220 270 220 300 {}
N 220 300 220 360 {}
N 180 0 180 90 {}
N 180 90 180 135 {}
N 180 135 180 180 {}
N 180 180 180 270 {}
N 160 135 180 135 {}
N 220 45 360 45 {}
N 360 30 360 45 {}
N 360 60 380 60 {}
N 220 225 360 225 {}
N 360 210 360 225 {}
N 360 180 380 180 {}
N 220 135 440 135 {}
N 580 30 580 60 {}
N 580 -100 580 30 {}
N 580 90 580 135 {}
N 580 135 580 180 {}
N 580 210 580 240 {}
N 580 240 580 360 {}
N 540 60 540 135 {}
N 540 135 540 210 {}
N 520 135 540 135 {}
N 580 135 660 135 {}
N 920 -30 920 0 {}
N 920 -100 920 -30 {}
N 920 30 920 45 {}
N 920 45 920 60 {}
N 920 120 920 135 {}
N 920 135 920 150 {}
N 920 210 920 225 {}
N 920 225 920 240 {}
N 920 270 920 300 {}
N 920 300 920 360 {}
N 880 0 880 90 {}
N 880 90 880 135 {}
N 880 135 880 180 {}
N 880 180 880 270 {}
N 860 135 880 135 {}
N 920 45 1060 45 {}
N 1060 30 1060 45 {}
N 1060 60 1080 60 {}
N 920 225 1060 225 {}
N 1060 210 1060 225 {}
N 1060 180 1080 180 {}
N 920 135 1140 135 {}
N 1280 30 1280 60 {}
N 1280 -100 1280 30 {}
N 1280 90 1280 135 {}
N 1280 135 1280 180 {}
N 1280 210 1280 240 {}
N 1280 240 1280 360 {}
N 1240 60 1240 135 {}
N 1240 135 1240 210 {}
N 1220 135 1240 135 {}
N 1280 135 1360 135 {}
N 1620 -30 1620 0 {}
N 1620 -100 1620 -30 {}
N 1620 30 1620 80 {}
N 1620 80 1620 130 {}
N 1620 160 1620 190 {}
N 1620 190 1620 360 {}
N 1620 80 1660 80 {}
N 1660 80 1680 80 {}
N 1680 80 1680 120 {}
N 1680 180 1680 360 {}
N 1880 -30 1880 0 {}
N 1880 -100 1880 -30 {}
N 1880 30 1880 80 {}
N 1880 80 1880 130 {}
N 1880 160 1880 190 {}
N 1880 190 1880 360 {}
N 1880 80 1920 80 {}
N 1920 80 1940 80 {}
N 1940 80 1940 120 {}
N 1940 180 1940 360 {}
N 2140 -30 2140 0 {}
N 2140 -100 2140 -30 {}
N 2140 30 2140 80 {}
N 2140 80 2140 130 {}
N 2140 160 2140 190 {}
N 2140 190 2140 360 {}
N 2140 80 2180 80 {}
N 2180 80 2200 80 {}
N 2200 80 2200 120 {}
N 2200 180 2200 360 {}
N 2400 -30 2400 0 {}
N 2400 -100 2400 -30 {}
N 2400 30 2400 80 {}
N 2400 80 2400 130 {}
N 2400 160 2400 190 {}
N 2400 190 2400 360 {}
N 2400 80 2440 80 {}
N 2440 80 2460 80 {}
N 2460 80 2460 120 {}
N 2460 180 2460 360 {}
N 2780 -50 2780 -20 {}
N 2780 -100 2780 -50 {}
N 2780 10 2780 25 {}
N 2780 25 2780 40 {}
N 2780 70 2860 70 {}
N 2780 100 2780 130 {}
N 2780 130 2780 150 {}
N 2780 180 2780 210 {}
N 2780 210 2780 360 {}
N 2780 130 2980 130 {}
N 2980 130 2980 150 {}
N 2980 180 2980 210 {}
N 2980 210 2980 360 {}
N 2980 130 3060 130 {}
N 3220 -50 3220 -20 {}
N 3220 -100 3220 -50 {}
N 3220 10 3220 25 {}
N 3220 25 3220 40 {}
N 3220 70 3300 70 {}
N 3220 100 3220 130 {}
N 3220 130 3220 150 {}
N 3220 180 3220 210 {}
N 3220 210 3220 360 {}
N 3220 130 3420 130 {}
N 3420 130 3420 150 {}
N 3420 180 3420 210 {}
N 3420 210 3420 360 {}
N 3420 130 3500 130 {}
N 3660 -50 3660 -20 {}
N 3660 -100 3660 -50 {}
N 3860 -50 3860 -20 {}
N 3860 -100 3860 -50 {}
N 3660 10 3660 40 {}
N 3860 10 3860 40 {}
N 3660 40 3860 40 {}
N 3660 40 3660 70 {}
N 3660 100 3740 100 {}
N 3660 130 3660 145 {}
N 3660 145 3660 160 {}
N 3660 190 3660 220 {}
N 3660 220 3660 360 {}
N 3860 40 3940 40 {}
N 4120 30 4120 60 {}
N 4120 -100 4120 30 {}
N 4120 90 4120 135 {}
N 4120 135 4120 180 {}
N 4120 210 4120 240 {}
N 4120 240 4120 360 {}
N 4080 60 4080 135 {}
N 4080 135 4080 210 {}
N 4060 135 4080 135 {}
N 4120 135 4200 135 {}
N 4200 135 4200 170 {}
N 4200 230 4200 360 {}
N 4200 135 4300 135 {}
N 4520 -30 4520 0 {}
N 4520 -100 4520 -30 {}
N 4520 30 4520 45 {}
N 4520 45 4520 60 {}
N 4520 120 4520 135 {}
N 4520 135 4520 150 {}
N 4520 210 4520 225 {}
N 4520 225 4520 240 {}
N 4520 270 4520 300 {}
N 4520 300 4520 360 {}
N 4480 0 4480 90 {}
N 4480 90 4480 135 {}
N 4480 135 4480 180 {}
N 4480 180 4480 270 {}
N 4460 135 4480 135 {}
N 4520 45 4660 45 {}
N 4660 30 4660 45 {}
N 4660 60 4680 60 {}
N 4520 225 4660 225 {}
N 4660 210 4660 225 {}
N 4660 180 4680 180 {}
N 4520 135 4740 135 {}
N 5000 30 5000 60 {}
N 5000 -100 5000 30 {}
N 5000 90 5000 135 {}
N 5000 135 5000 180 {}
N 5000 210 5000 240 {}
N 5000 240 5000 360 {}
N 4960 60 4960 135 {}
N 4960 135 4960 210 {}
N 4940 135 4960 135 {}
N 5000 135 5080 135 {}
N 5420 -50 5420 -20 {}
N 5420 -100 5420 -50 {}
N 5420 10 5420 25 {}
N 5420 25 5420 40 {}
N 5420 70 5500 70 {}
N 5420 100 5420 130 {}
N 5420 130 5420 150 {}
N 5420 180 5420 210 {}
N 5420 210 5420 360 {}
N 5420 130 5620 130 {}
N 5620 130 5620 150 {}
N 5620 180 5620 210 {}
N 5620 210 5620 360 {}
N 5620 130 5700 130 {}
N 5700 130 6000 130 {}
N 0 -100 220 -100 {}
N 0 360 220 360 {}
N 220 -100 580 -100 {}
N 220 360 580 360 {}
N 580 -100 920 -100 {}
N 580 360 920 360 {}
N 920 -100 1280 -100 {}
N 920 360 1280 360 {}
N 1280 -100 1620 -100 {}
N 1280 360 1620 360 {}
N 1620 -100 1880 -100 {}
N 1620 360 1680 360 {}
N 1680 360 1880 360 {}
N 1880 -100 2140 -100 {}
N 1880 360 1940 360 {}
N 1940 360 2140 360 {}
N 2140 -100 2400 -100 {}
N 2140 360 2200 360 {}
N 2200 360 2400 360 {}
N 2400 -100 2780 -100 {}
N 2400 360 2460 360 {}
N 2460 360 2780 360 {}
N 2780 -100 2980 -100 {}
N 2780 360 2980 360 {}
N 2980 -100 3220 -100 {}
N 2980 360 3220 360 {}
N 3220 -100 3420 -100 {}
N 3220 360 3420 360 {}
N 3420 -100 3660 -100 {}
N 3420 360 3660 360 {}
N 3660 -100 3860 -100 {}
N 3660 360 3860 360 {}
N 3860 -100 4120 -100 {}
N 3860 360 4120 360 {}
N 4120 -100 4520 -100 {}
N 4120 360 4200 360 {}
N 4200 360 4520 360 {}
N 4520 -100 5000 -100 {}
N 4520 360 5000 360 {}
N 5000 -100 5420 -100 {}
N 5000 360 5420 360 {}
N 5420 -100 5620 -100 {}
N 5420 360 5620 360 {}

T {Clock-loss detector} 0 -200 0 0 0.4 0.4 {}
T {Schmitt inputs: a clock parked
anywhere between the rails still
gives a full-swing level. Minimum
0.15/0.13 devices, because longer
stacks let the clock edges kick
the inner nodes past the rails;
the feedback gives about 0.35 V
of hysteresis} 150 400 0 0 0.2 0.2 {}
T {restores
the clock} 520 300 0 0 0.2 0.2 {}
T {clock stuck low (LOW) or high (HIGH):
the always-on 0.15/21 PMOS charges
the MIM past the NOR threshold in six
to seven missed cycles, and the 0.5/0.13
NMOS clears it in each half cycle at
the other level, so a running clock
keeps each timer under 0.1 V} 1560 400 0 0 0.2 0.2 {}
T {6x6 um MIM, about ten
times the wiring here} 1700 230 0 0 0.2 0.2 {}
T {any clock
stuck low} 2760 400 0 0 0.2 0.2 {}
T {any clock
stuck high} 3200 400 0 0 0.2 0.2 {}
T {LOST: any
clock stuck} 3640 400 0 0 0.2 0.2 {}
T {hold: the 1/0.13 NMOS empties HELD_B
at once, and the 0.15/6 PMOS refills the
6x6 um MIM only after LOST falls, so a
fired reset lasts at least the time to
cross the Schmitt's band, over 20 ns} 4060 400 0 0 0.2 0.2 {}
T {0.6 um feedback
widens the band} 4480 300 0 0 0.2 0.2 {}
T {joins RST_N, so a lost
clock resets the logic,
which parks the pump and
pulls VPUMP to VIN} 4960 400 0 0 0.2 0.2 {}
T {into the logic's
reset pin} 5640 180 0 0 0.2 0.2 {}
