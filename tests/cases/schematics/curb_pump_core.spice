* Netlist of curb_pump_core from its generated schematic, saved before the leaf cells were drawn
.subckt curb_pump_core P1 P2 CLKN1 CLKN2 CLKP1 CLKP2 PARK VIN VPUMP VSS
*.PININFO P1:B P2:B CLKN1:I CLKN2:I CLKP1:I CLKP2:I PARK:I VIN:B VPUMP:B VSS:B
XMN1 P1 GN1 VIN VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=4.8p ps=32.12u pd=21.92u
XMSN1 GN1 P1 VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCSN1 GN1 CLKN1 cap_cmim w=18.2e-6 l=18.2e-6 m=1
XMP1 P1 GP1 VPUMP VPUMP sg13_lv_pmos w=40u l=0.13u ng=8 m=1 as=10.1p ad=9.6p ps=54.04u pd=43.84u
XMSP1 GP1 P1 VPUMP VPUMP sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCSP1 GP1 CLKP1 cap_cmim w=25.8e-6 l=25.8e-6 m=1
XMKP1 GP1 VIN CLKP1 VSS sg13_hv_nmos w=0.3u l=5u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMDP1 GP1 GP1 VPUMP VPUMP sg13_lv_pmos w=0.15u l=10u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMKG1 GP1 PARK VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRP1 VPUMP GN1 GP1 VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN2 P2 GN2 VIN VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=4.8p ps=32.12u pd=21.92u
XMSN2 GN2 P2 VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCSN2 GN2 CLKN2 cap_cmim w=18.2e-6 l=18.2e-6 m=1
XMP2 P2 GP2 VPUMP VPUMP sg13_lv_pmos w=40u l=0.13u ng=8 m=1 as=10.1p ad=9.6p ps=54.04u pd=43.84u
XMSP2 GP2 P2 VPUMP VPUMP sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCSP2 GP2 CLKP2 cap_cmim w=25.8e-6 l=25.8e-6 m=1
XMKP2 GP2 VIN CLKP2 VSS sg13_hv_nmos w=0.3u l=5u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMDP2 GP2 GP2 VPUMP VPUMP sg13_lv_pmos w=0.15u l=10u ng=1 m=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMKG2 GP2 PARK VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRP2 VPUMP GN2 GP2 VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends
