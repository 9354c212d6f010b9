* Netlist of curb_softstart from its generated schematic, saved before the leaf cells were drawn
.subckt curb_softstart EN VIN VDRV PARK PULL_HOLD VSS
*.PININFO EN:I VIN:B VDRV:B PARK:O PULL_HOLD:O VSS:B
XMIP ENB EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH VDRV GH VIN VIN sg13_lv_pmos w=100u l=0.13u ng=10 m=1 as=25p ad=24p ps=125u pd=104.8u
XMOFF GH EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMON GR EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XRG GH GR VSS rppd w=0.5e-6 l=280e-6 m=1 b=0
XCM GH VDRV cap_cmim w=44.6e-6 l=44.6e-6 m=1
XCK GH ENB cap_cmim w=29.9e-6 l=29.9e-6 m=1
XCN VDRV EN cap_cmim w=24.5e-6 l=24.5e-6 m=1
XCD1 VDRV VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCD2 VDRV VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
XRD VDRV DR VSS rppd w=0.5e-6 l=49e-6 m=1 b=0
XMDIS DR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMCP1 PARKM EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCP2 PARK VDRV PARKM VIN sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMCN1 PARK EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCN2 PARK VDRV VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMCL VDRV PARK VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHP1 HOLDM ENB VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMHP2 PULL_HOLD VDRV HOLDM VIN sg13_lv_pmos w=1.5u l=1u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMHN1 PULL_HOLD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHN2 PULL_HOLD VDRV VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends
