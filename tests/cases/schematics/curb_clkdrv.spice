* Netlist of curb_clkdrv with the plate driver sized for the input power
.subckt curb_clkdrv IN PARK OUT VDRV VSS
*.PININFO IN:I PARK:I OUT:O VDRV:B VSS:B
XMP1 S1 IN VDRV VDRV sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN1 S1 IN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1218p ad=0.1218p ps=1.42u pd=1.42u
XMP2 S2 S1 VDRV VDRV sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2 S2 S1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMP3 S3 S2 VDRV VDRV sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1 as=1.015p ad=1.015p ps=7.58u pd=7.58u
XMN3 S3 S2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMP4 OUT S3 VDRV VDRV sg13_lv_pmos w=9u l=0.13u ng=2 m=1 as=2.61p ad=2.16p ps=19.16u pd=9.96u
XMN4 OUT S3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMHO OUT PARK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends
