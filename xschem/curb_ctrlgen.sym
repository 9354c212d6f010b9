v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 140 -40 120 -40 {}
L 4 140 0 120 0 {}
L 4 140 40 120 40 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 120 0 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CLKIN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=EN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=PARK dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=PLATE dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=CLKA dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=CLKN dir=out}
B 5 137.5 37.5 142.5 42.5 {name=CLKP dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VIN dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VDRV dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {CLKIN} -115 -66 0 0 0.2 0.2 {}
T {EN} -115 -26 0 0 0.2 0.2 {}
T {PARK} -115 14 0 0 0.2 0.2 {}
T {PLATE} -115 54 0 0 0.2 0.2 {}
T {CLKA} 115 -46 0 1 0.2 0.2 {}
T {CLKN} 115 -6 0 1 0.2 0.2 {}
T {CLKP} 115 34 0 1 0.2 0.2 {}
T {VIN} -35 -95 0 0 0.2 0.2 {}
T {VDRV} 45 -95 0 0 0.2 0.2 {}
T {VSS} 5 83 0 0 0.2 0.2 {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -120 0 0 0.2 0.2 {}
