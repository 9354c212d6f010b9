* Netlist of curb_flycap from its generated schematic, saved before the leaf cells were drawn
.subckt curb_flycap PLATE1 P1 PLATE2 P2 VSS
*.PININFO PLATE1:B P1:B PLATE2:B P2:B VSS:B
XC1U1 P1 PLATE1 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC1U2 P1 PLATE1 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC1U3 P1 PLATE1 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC1U4 P1 PLATE1 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC1U5 P1 PLATE1 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC1U6 P1 PLATE1 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC1U7 P1 PLATE1 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC1U8 P1 PLATE1 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC2U1 P2 PLATE2 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC2U2 P2 PLATE2 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC2U3 P2 PLATE2 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC2U4 P2 PLATE2 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC2U5 P2 PLATE2 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC2U6 P2 PLATE2 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC2U7 P2 PLATE2 cap_cmim w=40.8e-6 l=40.8e-6 m=1
XC2U8 P2 PLATE2 cap_cmim w=40.8e-6 l=40.8e-6 m=1
.ends
