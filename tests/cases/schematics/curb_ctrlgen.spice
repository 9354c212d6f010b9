* Netlist of curb_ctrlgen, reference for its drawn schematic
.subckt curb_ctrlgen CLKIN EN PARK PLATE CLKA CLKN CLKP VIN VDRV VSS
*.PININFO CLKIN:I EN:I PARK:I PLATE:I CLKA:O CLKN:O CLKP:O VIN:B VDRV:B VSS:B
XMGP1 GATEB CLKIN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMGP2 GATEB EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMGN1 GATEB CLKIN GATEM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMGN2 GATEM EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMAP CLKA GATEB VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMAN CLKA GATEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNRP1 NORM CLKA VDRV VDRV sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMNRP2 CLKN PLATE NORM VDRV sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNRN1 CLKN CLKA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNRN2 CLKN PLATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XCNR NORM VSS cap_cmim w=5e-6 l=5e-6 m=1
XMNDP1 CLKP CLKA VDRV VDRV sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMNDP2 CLKP PLATE VDRV VDRV sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMNDN1 CLKP CLKA NANDM VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMNDN2 NANDM PLATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMHN CLKN PARK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMHP CLKP PARK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCNA NANDM VSS cap_cmim w=5e-6 l=5e-6 m=1
.ends
