# Output RC filter

iopin VPUMP
opin VOUT
iopin VSS

heading {Reservoir on VPUMP}
cmim CRES1 VPUMP VSS w=36.5 {2 pF unit, 4 pF in all}
cmim CRES2 VPUMP VSS w=36.5 {2 pF unit, 4 pF in all}

heading {Series resistor}
rppd RF VPUMP VOUT w=2 l=4.36 {about 600 ohm}

heading {Output capacitor}
for {set unit 1} {$unit <= 24} {incr unit} {
    cmim CF$unit VOUT VSS w=40.8 {2.5 pF unit, 60 pF in all}
}
