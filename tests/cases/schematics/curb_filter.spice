* Netlist of curb_filter from its generated schematic, saved before the leaf cells were drawn
.subckt curb_filter VPUMP VOUT VSS
*.PININFO VPUMP:B VOUT:O VSS:B
XCRES1 VPUMP VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCRES2 VPUMP VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
XRF VPUMP VOUT VSS rppd w=2e-6 l=4.36e-6 m=1 b=0
XCF1 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF2 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF3 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF4 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF5 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF6 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF7 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF8 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF9 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF10 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF11 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF12 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF13 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF14 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF15 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF16 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF17 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF18 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF19 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF20 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF21 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF22 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF23 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCF24 VOUT VSS cap_cmim w=40.8e-6 l=40.8e-6 m=1
.ends
