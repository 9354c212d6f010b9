v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 140 -20 120 -20 {}
L 4 140 20 120 20 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -40 -140 -40 -120 {}
L 4 40 -140 40 -120 {}
L 4 0 140 0 120 {}
B 5 137.5 -22.5 142.5 -17.5 {name=P1 dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=P2 dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=CLKN1 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CLKN2 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=CLKP1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=CLKP2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=PARK dir=in}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VIN dir=inout}
B 5 37.5 -142.5 42.5 -137.5 {name=VPUMP dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {P1} 115 -26 0 1 0.2 0.2 {}
T {P2} 115 14 0 1 0.2 0.2 {}
T {CLKN1} -115 -86 0 0 0.2 0.2 {}
T {CLKN2} -115 -46 0 0 0.2 0.2 {}
T {CLKP1} -115 -6 0 0 0.2 0.2 {}
T {CLKP2} -115 34 0 0 0.2 0.2 {}
T {PARK} -115 74 0 0 0.2 0.2 {}
T {VIN} -35 -115 0 0 0.2 0.2 {}
T {VPUMP} 45 -115 0 0 0.2 0.2 {}
T {VSS} 5 103 0 0 0.2 0.2 {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -140 0 0 0.2 0.2 {}
