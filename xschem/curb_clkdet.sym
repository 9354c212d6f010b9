v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 140 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CLKIN1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=CLKIN2 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=RST_N dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=RST_LOGIC_N dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VIN dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {CLKIN1} -115 -46 0 0 0.2 0.2 {}
T {CLKIN2} -115 -6 0 0 0.2 0.2 {}
T {RST_N} -115 34 0 0 0.2 0.2 {}
T {RST_LOGIC_N} 115 -6 0 1 0.2 0.2 {}
T {VIN} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 63 0 0 0.2 0.2 {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -100 0 0 0.2 0.2 {}
