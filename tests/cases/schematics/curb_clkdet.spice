* Netlist of curb_clkdet with RC-filtered Schmitt inputs, resistor-defined timers and the held reset
.subckt curb_clkdet CLKIN1 CLKIN2 RST_N RST_LOGIC_N VIN VSS
*.PININFO CLKIN1:I CLKIN2:I RST_N:I RST_LOGIC_N:O VIN:B VSS:B
XMS11 SP1 CLKF1 VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS12 CLK1_B CLKF1 SP1 VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS13 CLK1_B CLKF1 SN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS14 SN1 CLKF1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS15 VSS CLK1_B SP1 VIN sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS16 VIN CLK1_B SN1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS17 CLK1 CLK1_B VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS18 CLK1 CLK1_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS21 SP2 CLKF2 VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS22 CLK2_B CLKF2 SP2 VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS23 CLK2_B CLKF2 SN2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS24 SN2 CLKF2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS25 VSS CLK2_B SP2 VIN sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS26 VIN CLK2_B SN2 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMS27 CLK2 CLK2_B VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS28 CLK2 CLK2_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMR VBP VBP VIN VIN sg13_lv_pmos w=2u l=2u ng=4 m=1 as=0.435p ad=0.29p ps=3.74u pd=1.16u
XRREF VBP VSS VSS rppd w=0.5e-6 l=1790e-6 m=1 b=0
XMBP VBN VBP VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMBN VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=2 m=1 as=0.29p ad=0.145p ps=3.16u pd=0.58u
XMLP1 LOW1 VBP VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMLN1 LOW1 CLK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCL1 LOW1 VSS cap_cmim w=3.5e-6 l=3.5e-6 m=1
XMLR1 OK_LOW1 LOW1 VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMLS1 OK_LOW1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMLP2 LOW2 VBP VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMLN2 LOW2 CLK2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCL2 LOW2 VSS cap_cmim w=3.5e-6 l=3.5e-6 m=1
XMLR2 OK_LOW2 LOW2 VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMLS2 OK_LOW2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHP1 HIGH1 VBP VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHN1 HIGH1 CLK1_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCH1 HIGH1 VSS cap_cmim w=3.5e-6 l=3.5e-6 m=1
XMHR1 OK_HIGH1 HIGH1 VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHS1 OK_HIGH1 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHP2 HIGH2 VBP VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHN2 HIGH2 CLK2_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCH2 HIGH2 VSS cap_cmim w=3.5e-6 l=3.5e-6 m=1
XMHR2 OK_HIGH2 HIGH2 VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMHS2 OK_HIGH2 VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMD1 LOST OK_LOW1 VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMD2 LOST OK_LOW2 VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMD3 LOST OK_HIGH1 VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMD4 LOST OK_HIGH2 VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMD5 LOST OK_LOW1 net1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMD6 net1 OK_LOW2 net2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMD7 net2 OK_HIGH1 net3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMD8 net3 OK_HIGH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMF1 HELD_B LOST VIN VIN sg13_lv_pmos w=0.15u l=6u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMF2 HELD_B LOST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCF HELD_B VSS cap_cmim w=6e-6 l=6e-6 m=1
XMG1 SP3 HELD_B VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMG2 HELD HELD_B SP3 VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMG3 HELD HELD_B SN3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMG4 SN3 HELD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMG5 VSS HELD SP3 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMG6 VIN HELD SN3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMH1 RST_B RST_N VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMH2 RST_B RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XME1 OUT_M HELD VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XME2 RST_LOGIC_N RST_B OUT_M VIN sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XME3 RST_LOGIC_N HELD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XME4 RST_LOGIC_N RST_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XRF1 CLKF1 CLKIN1 VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XCF1 CLKF1 VSS cap_cmim w=2.5e-6 l=2.5e-6 m=1
XRF2 CLKF2 CLKIN2 VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XCF2 CLKF2 VSS cap_cmim w=2.5e-6 l=2.5e-6 m=1
.ends
