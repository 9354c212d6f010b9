# Pgood divider

iopin VOUT
iopin TAP
ipin SHORT
iopin VSS

passive_units u

set units 19
set tap 6
set vout 1.9

# Name the node above a unit, with TAP at the tap and FOOT under the first unit
proc node {index} {
    global units tap
    if {$index == 0} {
        return FOOT
    }
    if {$index == $units} {
        return VOUT
    }
    if {$index == $tap} {
        return TAP
    }
    return n$index
}

heading [format {%d equal rhigh units, tap %d units above VSS (%.3f V at %.3f V)} \
    $units $tap [expr {$vout * $tap / $units}] $vout]

for {set unit 1} {$unit <= $units} {incr unit} {
    set note [expr {$unit == 1 ? "63 kohm unit, 2 um wide so tap sigma stays near 1 mV" : ""}]
    rhigh R$unit [node $unit] [node [expr {$unit - 1}]] w=2 l=91 $note
}

heading {Hysteresis, shorted while PGOOD is low}
rhigh RH FOOT VSS w=2 l=6.5 {4.6 kohm lowers the falling
    trip about 15 mV, 2 um wide like
    the units so the ratio tracks}
lv_nmos MH FOOT SHORT VSS VSS w=4 l=0.13 {150 to 200 ohm, highest hot, moves
    the rising trip about 1 mV. FOOT
    stays under 10 mV, so a VIN gate
    turns it fully on}
