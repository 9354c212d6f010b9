# Flying capacitors

iopin PLATE1
iopin P1
iopin PLATE2
iopin P2
iopin VSS

set units 8
set unit_pf 2.5

foreach half {1 2} {
    heading "C$half, $units units of $unit_pf pF, top plate on P$half"
    for {set unit 1} {$unit <= $units} {incr unit} {
        cmim C${half}U$unit P$half PLATE$half w=40.8 "$unit_pf pF unit"
    }
}
