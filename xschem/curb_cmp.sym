v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 140 0 120 0 {}
L 4 140 40 120 40 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=INP dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=INN dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
B 5 137.5 37.5 142.5 42.5 {name=OUTB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {INP} -115 -26 0 0 0.2 0.2 {}
T {INN} -115 14 0 0 0.2 0.2 {}
T {OUT} 115 -6 0 1 0.2 0.2 {}
T {OUTB} 115 34 0 1 0.2 0.2 {}
T {VIN} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 43 0 0 0.2 0.2 {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -80 0 0 0.2 0.2 {}
