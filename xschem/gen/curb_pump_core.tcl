# Cross-coupled pump switches

iopin P1
iopin P2
ipin CLKN1
ipin CLKN2
ipin CLKP1
ipin CLKP2
ipin PARK
iopin VIN
iopin VPUMP
iopin VSS

foreach half {1 2} {
    heading "Half $half"

    # pre-charge switch
    lv_nmos MN$half P$half GN$half VIN VSS w=20 ng=4 {pre-charge, sized for body effect}
    lv_nmos MSN$half GN$half P$half VIN VSS w=1 {holds GN at VIN while P is high}
    cmim CSN$half GN$half CLKN$half w=18.2 {0.5 pF, GN swing near 0.9 of VDRV}

    # transfer switch
    lv_pmos MP$half P$half GP$half VPUMP VPUMP w=40 ng=8 {transfer, about 100 ohm}
    lv_pmos MSP$half GP$half P$half VPUMP VPUMP w=2 {holds GP at VPUMP while P is low}
    cmim CSP$half GP$half CLKP$half w=25.8 {1 pF, GP swing near 0.9 of VDRV}

    # park keepers
    hv_nmos MKP$half GP$half VIN CLKP$half VSS w=0.3 l=5 {hv keeper, a few uA, GP follows CLKP in a long park}
    lv_pmos MDP$half GP$half GP$half VPUMP VPUMP w=0.15 l=10 {weak diode, parks GP one threshold below VPUMP}
    hv_nmos MKG$half GP$half PARK VSS VSS w=0.5 l=0.45 {grounds GP once VDRV has drained, so Mp conducts from the first restart edge.
        PARK only rises after the pull has taken VPUMP to VIN, so Mp sees at most VIN.}
}
