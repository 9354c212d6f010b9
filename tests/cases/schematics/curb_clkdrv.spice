* Netlist of curb_clkdrv with the plate driver sized for the input power
.subckt curb_clkdrv IN PARK OUT VDRV VSS
*.PININFO IN:I PARK:I OUT:O VDRV:B VSS:B
XMP1 S1 IN VDRV VDRV sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN1 S1 IN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1218p ad=0.1218p ps=1.42u pd=1.42u
XMP2 S2 S1 VDRV VDRV sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMN2 S2 S1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMP3 S3 S2 VDRV VDRV sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.32p ad=1.92p ps=17.16u pd=8.96u
XMN3 S3 S2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMP4 OUT S3 VDRV VDRV sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=4.8p ps=32.12u pd=21.92u
XMN4 OUT S3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMHO OUT PARK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends
