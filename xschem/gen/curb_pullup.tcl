# Restart pull-up from VPUMP to VIN

ipin PULL_EN
ipin PULL_HOLD
iopin VIN
iopin VPUMP
iopin VSS

passive_units u

# Keep every diffusion strip at 0.29 um because the switch was sized with that rule
junctions uniform

heading {Restart switch and floating well}
hv_pmos M1 VIN gate VPUMP well w=60 l=0.45 ng=6 {restart switch, about 390 ohm
    at slow with VSG = 1.14 V}
hv_pmos M2 well VPUMP VIN well w=4 l=0.45 {well to VIN while VIN is
    above VPUMP (power-up)}
hv_pmos M3 well VIN VPUMP well w=4 l=0.45 {well to VPUMP while the pump runs}
hv_pmos M12 well gate VPUMP well w=0.5 l=1 {holds the well on VPUMP
    while the switch is on}
hv_pmos M13 well hold VPUMP well w=0.5 l=1.5 {well to VPUMP while the switch is off,
    long so that the well lags a VPUMP
    droop below VIN}
cmim C3 VIN well w=18 {drags the well up with a fast VIN
    ramp while M2 is below threshold}
capa C2 well VSS 60f {estimate, n-well to substrate,
    not in the kit model}

heading {Level shifter}
hv_pmos M4 gate hold VPUMP well w=1 l=0.45 {shifter latch, weak against M6}
hv_pmos M5 hold gate VPUMP well w=1 l=0.45 {shifter latch}
hv_nmos M6 gate late VSS VSS w=4 l=0.45 {pulls the switch gate low,
    hv for 2.4 V on its drain}
hv_nmos M7 hold late_b VSS VSS w=4 l=0.45 {releases the switch}

heading {Turn-on delay, NOR of PULL_EN and PULL_HOLD}
lv_pmos M8 late_m PULL_EN VIN VIN w=2 l=0.13 {fast release path}
lv_pmos M14 late_b PULL_HOLD late_m VIN w=2 l=0.13 {fast release path}
lv_nmos M9 late_b PULL_EN VSS VSS w=0.5 l=8 {weak and long, sets the
    turn-on delay with C1}
lv_nmos M15 late_b PULL_HOLD VSS VSS w=0.5 l=0.5 {no delay needed, because the
    pump has only just started when PULL_HOLD rises}
cmim C1 late_b VSS w=7 {delay capacitor, turn-on 7 to 8 ns,
    at least 3 ns needed}
lv_pmos M10 late late_b VIN VIN w=1 l=0.13 {restores a sharp edge}
lv_nmos M11 late late_b VSS VSS w=0.5 l=0.13 {restores a sharp edge}
