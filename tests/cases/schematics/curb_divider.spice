* Netlist of curb_divider from its generated schematic, saved before the leaf cells were drawn
.subckt curb_divider VOUT TAP VSS
*.PININFO VOUT:B TAP:B VSS:B
XR1 n1 VSS VSS rhigh w=2u l=91u m=1 b=0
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
.ends
