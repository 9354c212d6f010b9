v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 0 -120 0 {}
L 4 0 -100 0 -80 {}
L 4 140 40 120 40 {}
L 4 140 -40 120 -40 {}
L 4 140 0 120 0 {}
L 4 0 100 0 80 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=EN dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VIN dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=VDRV dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=PARK dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=PULL_HOLD dir=out}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {EN} -115 -6 0 0 0.2 0.2 {}
T {VIN} 5 -75 0 0 0.2 0.2 {}
T {VDRV} 115 34 0 1 0.2 0.2 {}
T {PARK} 115 -46 0 1 0.2 0.2 {}
T {PULL_HOLD} 115 -6 0 1 0.2 0.2 {}
T {VSS} 5 63 0 0 0.2 0.2 {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -100 0 0 0.2 0.2 {}
