# Soft-start header for VDRV

ipin EN
iopin VIN
iopin VDRV
opin PARK
opin PULL_HOLD
iopin VSS

heading {Enable inverter}
lv_pmos MIP ENB EN VIN VIN w=1 {drives the kick cap}
lv_nmos MIN ENB EN VSS VSS w=0.5 {minimum}

heading {Header with Miller ramp}
lv_pmos MH VDRV GH VIN VIN w=100 ng=10 {header, about 30 ohm when fully on}
lv_pmos MOFF GH EN VIN VIN w=1 {turns header off at once}
lv_nmos MON GR EN VSS VSS w=1 {no static current while parked}
rppd RG GH GR w=0.5 l=280 {about 145 kohm, rppd for a small spread, sets the ramp current.
    A 115 kohm ramp charged Cf fast enough at the fast corner to put P 0.41 V above VPUMP.}
cmim CM GH VDRV w=44.6 {3 pF Miller cap, ramp near 0.75 us at tt}
cmim CK GH ENB w=29.9 {1.35 pF kick, takes GH near the header threshold at once}
cmim CN VDRV EN w=24.5 {0.9 pF, returns the charge that the kick pulls from VDRV through CM.
    Without it VDRV fell to -0.19 V. EN leads ENB, so VDRV first rises a little.}

heading {Rail decoupling}
cmim CD1 VDRV VSS w=36.5 {2 pF unit, charge for plate edges}
cmim CD2 VDRV VSS w=36.5 {2 pF unit, charge for plate edges}

heading {Slow discharge while parked}
rppd RD VDRV DR w=0.5 l=49 {about 25 kohm, rppd, discharge tau 180 to 230 ns}
lv_nmos MDIS DR ENB VSS VSS w=1 {switch only, RD sets tau}

heading {Drain clamp, NOR of EN and VDRV}
lv_pmos MCP1 PARKM EN VIN VIN w=0.5 {series pull-up}
lv_pmos MCP2 PARK VDRV PARKM VIN w=0.15 l=1 {weak, trips near 0.3 to 0.45 V}
lv_nmos MCN1 PARK EN VSS VSS w=0.5 {releases the clamp at once on enable}
lv_nmos MCN2 PARK VDRV VSS VSS w=1 {strong, low trip}
lv_nmos MCL VDRV PARK VSS VSS w=0.5 l=2 {grounds VDRV after the RD discharge has done its part.
    The header leaks about 1 uA at 105 C, which would hold VDRV near 25 mV across RD.
    It is long, so that the gate clocks and plates can follow VDRV down.}

heading {Pull-up hold, NOR of the inverted enable and VDRV}
lv_pmos MHP1 HOLDM ENB VIN VIN w=1 {series pull-up}
lv_pmos MHP2 PULL_HOLD VDRV HOLDM VIN w=1.5 l=1 {balanced against MHN2, so the trip
    sits between the two thresholds, near 0.6 V at every corner}
lv_nmos MHN1 PULL_HOLD ENB VSS VSS w=0.5 {drops the hold at once when parked}
lv_nmos MHN2 PULL_HOLD VDRV VSS VSS w=0.5 l=1 {balanced against MHP2}
