* CURB pump path

.subckt curb_pump VIN VSS VPUMP VOUT CLKIN1 CLKIN2 PUMP_EN PULL_HOLD

* gate clocks
xctrl1 CLKIN1 PUMP_EN PARK PLATE1 CLKA1 CLKN1 CLKP1 VIN VDRV VSS curb_ctrlgen
xctrl2 CLKIN2 PUMP_EN PARK PLATE2 CLKA2 CLKN2 CLKP2 VIN VDRV VSS curb_ctrlgen

* plate drivers
xdrv1 CLKA1 PARK PLATE1 VDRV VSS curb_clkdrv
xdrv2 CLKA2 PARK PLATE2 VDRV VSS curb_clkdrv

* driver rail
xsoft PUMP_EN VIN VDRV PARK PULL_HOLD VSS curb_softstart

* switches, flying caps and filter
xcore P1 P2 CLKN1 CLKN2 CLKP1 CLKP2 PARK VIN VPUMP VSS curb_pump_core
xfly PLATE1 P1 PLATE2 P2 VSS curb_flycap
xfilt VPUMP VOUT VSS curb_filter

* estimated wire loads of the unrouted nets
* The drawn core and flycap carry their own wiring, so P keeps only the strap between them,
* about 100 um of TopMetal1.
cwp1 P1 VSS 15f
cwp2 P2 VSS 15f
cwplate1 PLATE1 VSS 30f
cwplate2 PLATE2 VSS 30f
cwclka1 CLKA1 VSS 10f
cwclka2 CLKA2 VSS 10f
cwclkn1 CLKN1 VSS 20f
cwclkn2 CLKN2 VSS 20f
cwclkp1 CLKP1 VSS 20f
cwclkp2 CLKP2 VSS 20f
cwvdrv VDRV VSS 100f
cwpark PARK VSS 20f
cwvpump VPUMP VSS 100f

.ends curb_pump
