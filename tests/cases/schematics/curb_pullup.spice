* Netlist of curb_pullup, reference for its drawn schematic
.subckt curb_pullup PULL_EN PULL_HOLD VIN VPUMP VSS
*.PININFO PULL_EN:I PULL_HOLD:I VIN:B VPUMP:B VSS:B
XM1 VIN gate VPUMP well sg13_hv_pmos w=60u l=0.45u ng=6 m=1 as=11.6p ad=8.7p ps=82.32u pd=61.74u
XM2 well VPUMP VIN well sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM3 well VIN VPUMP well sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM12 well gate VPUMP well sg13_hv_pmos w=0.5u l=1u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM13 well hold VPUMP well sg13_hv_pmos w=0.5u l=1.5u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC3 VIN well cap_cmim w=18u l=18u m=1
C2 well VSS 60f m=1
XM4 latch hold VPUMP well sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM5 hold latch VPUMP well sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM6 latch late VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM7 hold late_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM18 delay_m VSS VIN VIN sg13_lv_pmos w=0.5u l=20u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM22 delay PULL_EN delay_m VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM9 delay_n VIN VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XC1 delay VSS cap_cmim w=9u l=9u m=1
XM19 pull_late delay VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM20 pull_late delay VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM8 late_m pull_late VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM14 late_n PULL_HOLD late_m VIN sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM21 late_b pull_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM15 late_b PULL_HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM10 late late_b VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM11 late late_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XRS latch gate VSS rppd w=0.5e-6 l=154e-6 m=1 b=0
XCS gate VSS cap_cmim w=12.9u l=12.9u m=1
XM16 gate hold VPUMP well sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM17 gate PULL_HOLD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM23 late_b PULL_EN late_n VIN sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM24 delay PULL_EN delay_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM25 late_b late late_n VIN sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM26 late_b PULL_EN late_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM27 late_s late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends
