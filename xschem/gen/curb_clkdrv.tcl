# Plate clock driver chain

ipin IN
ipin PARK
opin OUT
iopin VDRV
iopin VSS

lv_pmos MP1 S1 IN VDRV VDRV w=1.4 {light load on CLKA}
lv_nmos MN1 S1 IN VSS VSS w=0.6 {light load on CLKA}
lv_pmos MP2 S2 S1 VDRV VDRV w=5 {taper about 3}
lv_nmos MN2 S2 S1 VSS VSS w=2 {taper about 3}
lv_pmos MP3 S3 S2 VDRV VDRV w=20 ng=4 {taper about 4}
lv_nmos MN3 S3 S2 VSS VSS w=8 ng=2 {taper about 4}
lv_pmos MP4 OUT S3 VDRV VDRV w=75 ng=10 {about 50 ohm at slow, plate edge near 100 ps}
lv_nmos MN4 OUT S3 VSS VSS w=30 ng=5 {about 50 ohm at slow, plate edge near 100 ps}

heading {Park holder}
lv_nmos MHO OUT PARK VSS VSS w=2 {holds the plate at ground while parked.
    On a VIN ramp the flying cap lifts the plate with P, and the plate otherwise
    forward-biases the last PMOS drain into VDRV by 0.6 V.}
