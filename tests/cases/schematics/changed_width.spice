* curb_cmp with XM2 widened from 3 um to 3.1 um
.subckt curb_cmp INP INN OUT OUTB VIN VSS
*.PININFO INP:I INN:I OUT:O OUTB:O VIN:B VSS:B
XM1 mirror INP tail VSS sg13_lv_nmos w=3u l=7u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM2 stage INN tail VSS sg13_lv_nmos w=3.1u l=7u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM3 mirror mirror VIN VIN sg13_lv_pmos w=8u l=4u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM4 stage mirror VIN VIN sg13_lv_pmos w=8u l=4u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM5 tail bias VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM11 tail bias VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM6 bias bias VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR1 VIN bias VSS rhigh w=0.5u l=215u m=1 b=0
XM7 stageb stage VIN VIN sg13_lv_pmos w=8u l=4u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM8 stageb bias VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM9 OUT stageb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM10 OUT stageb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM12 OUTB OUT VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM13 OUTB OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends
