# Clock gate and plate-aware gate drive

ipin CLKIN
ipin EN
ipin PARK
ipin PLATE
opin CLKA
opin CLKN
opin CLKP
iopin VIN
iopin VDRV
iopin VSS

heading {Clock gate on VIN}
lv_pmos MGP1 GATEB CLKIN VIN VIN w=1 {NAND of clock and enable, minimum}
lv_pmos MGP2 GATEB EN VIN VIN w=1 {enable low parks at once}
lv_nmos MGN1 GATEB CLKIN GATEM VSS w=1 {series pair, minimum}
lv_nmos MGN2 GATEM EN VSS VSS w=1 {minimum, light load}
lv_pmos MAP CLKA GATEB VIN VIN w=4 {drives chain input and both gates}
lv_nmos MAN CLKA GATEB VSS VSS w=2 {fast CLKA fall parks the half}

heading {NOR for clkn on VDRV, plate input trips near 0.2 of the rail}
lv_pmos MNRP1 NORM CLKA VDRV VDRV w=4 {series pull-up}
lv_pmos MNRP2 CLKN PLATE NORM VDRV w=2 l=0.13 {weak, low trip}
lv_nmos MNRN1 CLKN CLKA VSS VSS w=2 {takes Mn off ahead of the plate}
lv_nmos MNRN2 CLKN PLATE VSS VSS w=4 {strong, low trip}
cmim CNR NORM VSS w=5 {about 37 fF. While VDRV is still low both PMOS are off when CLKA rises,
    and the gate overlap of MNRP1 kicked NORM 0.49 V above its VDRV well.}

heading {NAND for clkp on VDRV, plate input trips near 0.8 of the rail}
lv_pmos MNDP1 CLKP CLKA VDRV VDRV w=3 {takes Mp off ahead of the plate}
lv_pmos MNDP2 CLKP PLATE VDRV VDRV w=3 {strong, high trip}
lv_nmos MNDN1 CLKP CLKA NANDM VSS w=4 {series pull-down}
lv_nmos MNDN2 NANDM PLATE VSS VSS w=1 l=0.13 {weak, high trip}

heading {Park holders, on once VDRV has drained}
lv_nmos MHN CLKN PARK VSS VSS w=1 {takes CLKN to ground with VDRV}
lv_nmos MHP CLKP PARK VSS VSS w=2 {holds CLKP while PARK grounds the Mp gate.
    Without it the falling gate pulls CLKP 0.5 V below ground through Csp.}
