* Intended netlist of curb_divider, with the PGOOD hysteresis resistor and its switch
.subckt curb_divider VOUT TAP SHORT VSS
*.PININFO VOUT:B TAP:B SHORT:I VSS:B
XR1 n1 FOOT VSS rhigh w=2u l=91u m=1 b=0
XR2 n2 n1 VSS rhigh w=2u l=91u m=1 b=0
XR3 n3 n2 VSS rhigh w=2u l=91u m=1 b=0
XR4 n4 n3 VSS rhigh w=2u l=91u m=1 b=0
XR5 n5 n4 VSS rhigh w=2u l=91u m=1 b=0
XR6 TAP n5 VSS rhigh w=2u l=91u m=1 b=0
XR7 n7 TAP VSS rhigh w=2u l=91u m=1 b=0
XR8 n8 n7 VSS rhigh w=2u l=91u m=1 b=0
XR9 n9 n8 VSS rhigh w=2u l=91u m=1 b=0
XR10 n10 n9 VSS rhigh w=2u l=91u m=1 b=0
XR11 n11 n10 VSS rhigh w=2u l=91u m=1 b=0
XR12 n12 n11 VSS rhigh w=2u l=91u m=1 b=0
XR13 n13 n12 VSS rhigh w=2u l=91u m=1 b=0
XR14 n14 n13 VSS rhigh w=2u l=91u m=1 b=0
XR15 n15 n14 VSS rhigh w=2u l=91u m=1 b=0
XR16 n16 n15 VSS rhigh w=2u l=91u m=1 b=0
XR17 n17 n16 VSS rhigh w=2u l=91u m=1 b=0
XR18 n18 n17 VSS rhigh w=2u l=91u m=1 b=0
XR19 VOUT n18 VSS rhigh w=2u l=91u m=1 b=0
XRH FOOT VSS VSS rhigh w=2u l=6.5u m=1 b=0
XMH FOOT SHORT VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends
