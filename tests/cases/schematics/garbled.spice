* curb_cmp cut off after its fourth device
.subckt curb_cmp INP INN OUT OUTB VIN VSS
*.PININFO INP:I INN:I OUT:O OUTB:O VIN:B VSS:B
XM1 mirror INP tail VSS sg13_lv_nmos w=3u l=7u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM2 stage INN tail VSS sg13_lv_nmos w=3u l=7u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM3 mirror mirror VIN VIN sg13_lv_pmos w=8u l=4u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM4 stage mirror VIN VIN sg13_lv_pmos w=8u l=4u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
