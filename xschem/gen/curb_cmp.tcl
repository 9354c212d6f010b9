# Pgood comparator

ipin INP
ipin INN
opin OUT
iopin VIN
iopin VSS

passive_units u

heading {Input pair and mirror load}
lv_nmos M1 mirror INP tail VSS w=3 l=7 {input pair, 21 um2 for 1 mV sigma,
    tail 0.23 V at slow}
lv_nmos M2 stage INN tail VSS w=3 l=7 {input pair, matched to M1}
lv_pmos M3 mirror mirror VIN VIN w=8 l=4 {mirror load, wide for low VSG,
    pair saturated at 1.14 V 105 C}
lv_pmos M4 stage mirror VIN VIN w=8 l=4 {mirror load, matched to M3}

heading {Tail and bias}
lv_nmos M5 tail bias VSS VSS w=2 l=10 {tail half, about 1.2 uA,
    saturated from 0.1 V}
lv_nmos M11 tail bias VSS VSS w=2 l=10 {tail half, equal to M5}
lv_nmos M6 bias bias VSS VSS w=2 l=10 {bias diode, mirrored 1:2
    into the tail to save current}
rhigh R1 VIN bias w=0.5 l=215 {bias resistor, about 640 kohm for 1.2 uA at tt}

heading {Gain stage}
lv_pmos M7 stageb stage VIN VIN w=8 l=4 {gain stage, equal to M3,
    trips where the OTA balances}
lv_nmos M8 stageb bias VSS VSS w=2 l=10 {gain stage load, equal to M6,
    carries the M3 current}

heading {Output inverter}
lv_pmos M9 OUT stageb VIN VIN w=1 l=0.13 {output inverter, drives one logic input}
lv_nmos M10 OUT stageb VSS VSS w=0.5 l=0.13 {output inverter}
