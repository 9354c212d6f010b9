* CURB analog level

.subckt curb_analog VIN VSS VOUT CLKIN1 CLKIN2 VREF PUMP_EN PULL_EN PGOOD RST_N RST_LOGIC_N

* pump path
xpump VIN VSS VPUMP VOUT CLKIN1 CLKIN2 PUMP_EN PULL_HOLD curb_pump

* restart pull-up
xpullup PULL_EN PULL_HOLD VIN VPUMP VSS curb_pullup

* power-good sense
xdivider VOUT TAP PGOOD_B VSS curb_divider
xcmp TAP VREF PGOOD PGOOD_B VIN VSS curb_cmp

* clock-loss reset
xclkdet CLKIN1 CLKIN2 RST_N RST_LOGIC_N VIN VSS curb_clkdet

* estimated wire loads of unrouted nets
* TAP runs about 150 um from the divider to the comparator at about 0.1 fF/um
ctap_wire TAP VSS 15f
* PGOOD_B runs back beside TAP to the hysteresis switch
cpgood_b_wire PGOOD_B VSS 15f
* VREF and PGOOD cross the macro to its pins, about 300 um each
cvref_wire VREF VSS 30f
cpgood_wire PGOOD VSS 30f
* RST_N runs from its pin to the detector beside the clock inputs, and RST_LOGIC_N on to
* the logic, about 300 um and 200 um
crst_wire RST_N VSS 30f
crst_logic_wire RST_LOGIC_N VSS 20f
* VPUMP strap from the core to the pull-up, about 200 um of wide metal
cvpump_wire VPUMP VSS 40f
* PULL_HOLD runs beside the VPUMP strap from the soft start to the pull-up, so half its
* wire load couples to VPUMP
cpull_hold_wire PULL_HOLD VSS 10f
cpull_hold_vpump PULL_HOLD VPUMP 10f

.ends curb_analog
