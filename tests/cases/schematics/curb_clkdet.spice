* Netlist of curb_clkdet as first drawn
.subckt curb_clkdet CLKIN1 CLKIN2 RST_N RST_LOGIC_N VIN VSS
*.PININFO CLKIN1:I CLKIN2:I RST_N:I RST_LOGIC_N:O VIN:B VSS:B
XMLP1 LOW1 CLKIN1 VIN VIN sg13_lv_pmos w=0.15u l=17u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMLN1 LOW1 CLKIN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCL1 LOW1 VSS cap_cmim w=6e-6 l=6e-6 m=1
XMLP2 LOW2 CLKIN2 VIN VIN sg13_lv_pmos w=0.15u l=17u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMLN2 LOW2 CLKIN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCL2 LOW2 VSS cap_cmim w=6e-6 l=6e-6 m=1
XMHP1 HIGH1 CLKIN1 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHN1 HIGH1 CLKIN1 VSS VSS sg13_lv_nmos w=0.15u l=51u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCH1 HIGH1 VSS cap_cmim w=6e-6 l=6e-6 m=1
XMHP2 HIGH2 CLKIN2 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHN2 HIGH2 CLKIN2 VSS VSS sg13_lv_nmos w=0.15u l=51u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCH2 HIGH2 VSS cap_cmim w=6e-6 l=6e-6 m=1
XMA1 net1 LOW1 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMA2 CLEAR_LOW LOW2 net1 VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMA3 CLEAR_LOW LOW1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMA4 CLEAR_LOW LOW2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMB1 STUCK_HIGH HIGH1 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMB2 STUCK_HIGH HIGH2 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMB3 STUCK_HIGH HIGH1 net2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMB4 net2 HIGH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMC1 CLEAR_HIGH STUCK_HIGH VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMC2 CLEAR_HIGH STUCK_HIGH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD1 RESET_B RST_N VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD2 RESET_B CLEAR_LOW VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD3 RESET_B CLEAR_HIGH VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD4 RESET_B RST_N net3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMD5 net3 CLEAR_LOW net4 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMD6 net4 CLEAR_HIGH VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XME1 RST_LOGIC_N RESET_B VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XME2 RST_LOGIC_N RESET_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends
