* Netlist of curb_clkdrv from its generated schematic, saved before the leaf cells were drawn
.subckt curb_clkdrv IN PARK OUT VDRV VSS
*.PININFO IN:I PARK:I OUT:O VDRV:B VSS:B
XMP1 S1 IN VDRV VDRV sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u
XMN1 S1 IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP2 S2 S1 VDRV VDRV sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMN2 S2 S1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP3 S3 S2 VDRV VDRV sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=4.8p ps=32.12u pd=21.92u
XMN3 S3 S2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.32p ad=1.92p ps=17.16u pd=8.96u
XMP4 OUT S3 VDRV VDRV sg13_lv_pmos w=75u l=0.13u ng=10 m=1 as=18.75p ad=18p ps=95u pd=79.8u
XMN4 OUT S3 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=5 m=1 as=7.5p ad=7.5p ps=38.5u pd=38.5u
XMHO OUT PARK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends
