v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -80 0 -60 {}
L 4 140 0 120 0 {}
L 4 0 80 0 60 {}
L 4 -140 0 -120 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VOUT dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=TAP dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=SHORT dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VOUT} 5 -55 0 0 0.2 0.2 {}
T {TAP} 115 -6 0 1 0.2 0.2 {}
T {SHORT} -115 -6 0 0 0.2 0.2 {}
T {VSS} 5 43 0 0 0.2 0.2 {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -80 0 0 0.2 0.2 {}
