# Schematic writer for CURB leaf cells

namespace eval schematic {
    namespace export ipin opin iopin heading junctions passive_units \
        lv_nmos lv_pmos hv_nmos hv_pmos cmim rppd rhigh capa

    variable library sg13g2_pr
    variable columns 6
    variable pitch_x 260
    variable pitch_y 200

    # End diffusion strip and shared inner strip lengths, um
    variable end_strip 0.29
    variable inner_strip 0.48
}

# Start an empty sheet
proc schematic::begin {source} {
    variable sheet
    array unset sheet
    array set sheet [list source $source lines {} ports {} \
        labels 0 column 0 row 0 junctions finger passive e-6]
}

# Format a number with at most four decimals
proc schematic::number {value} {
    string trimright [string trimright [format %.4f $value] 0] .
}

proc schematic::emit {line} {
    variable sheet
    lappend sheet(lines) $line
}

# Place a port pin in the column left of the grid
proc schematic::port {kind net} {
    variable sheet
    set index [llength $sheet(ports)]
    emit "C {$kind.sym} -400 [expr {$index * 40}] 0 0 {name=p[expr {$index + 1}] lab=$net}"
    lappend sheet(ports) $net
}

proc schematic::ipin {net} {port ipin $net}
proc schematic::opin {net} {port opin $net}
proc schematic::iopin {net} {port iopin $net}

# Take the next grid position
proc schematic::place {} {
    variable sheet
    variable columns
    variable pitch_x
    variable pitch_y
    set position [list [expr {$sheet(column) * $pitch_x}] [expr {$sheet(row) * $pitch_y}]]
    if {[incr sheet(column)] == $columns} {
        set sheet(column) 0
        incr sheet(row)
    }
    return $position
}

proc schematic::new_row {} {
    variable sheet
    if {$sheet(column)} {
        set sheet(column) 0
        incr sheet(row)
    }
}

# Put a net label on a pin, facing left or right
proc schematic::label {x y net {side right}} {
    variable sheet
    set rotation [expr {$side eq "left" ? "0 0" : "2 0"}]
    incr sheet(labels)
    emit "C {lab_pin.sym} $x $y $rotation {name=l$sheet(labels) sig_type=std_logic lab=$net}"
}

# Write the sizing note under a device
proc schematic::note {x y text} {
    if {$text eq ""} return

    # Drop braces, which would close the text field, and the indent of continued lines
    set text [string map {\{ "" \} ""} $text]
    regsub -all {\n\s*} $text \n text
    emit "T {$text} [expr {$x - 60}] [expr {$y + 45}] 0 0 0.2 0.2 {}"
}

# Start a new row under a group heading
proc schematic::heading {text} {
    new_row
    lassign [place] x y
    new_row
    emit "T {$text} [expr {$x - 60}] [expr {$y - 40}] 0 0 0.3 0.3 {}"
}

# Choose the junction rule for multi-finger devices
#   finger   outer strips 0.29 um, shared inner strips 0.48 um
#   uniform  every strip 0.29 um, drain takes ng/2 strips
proc schematic::junctions {rule} {
    variable sheet
    if {$rule ni {finger uniform}} {
        error "unknown junction rule $rule"
    }
    set sheet(junctions) $rule
}

# Choose how resistor and MIM sizes are written (2e-6 or 2u)
proc schematic::passive_units {suffix} {
    variable sheet
    if {$suffix ni {e-6 u}} {
        error "unknown size suffix $suffix"
    }
    set sheet(passive) $suffix
}

# Sum area and perimeter over a group of strips
proc schematic::strips {count outer finger} {
    variable end_strip
    variable inner_strip
    set inner [expr {$count - $outer}]
    set area [expr {$outer * $finger * $end_strip + $inner * $finger * $inner_strip}]
    set perimeter [expr {$outer * 2 * ($finger + $end_strip) + $inner * 2 * ($finger + $inner_strip)}]
    list $area $perimeter
}

# Return drain area, drain perimeter, source area, source perimeter
proc schematic::junction_sizes {w ng} {
    variable sheet
    variable end_strip
    set finger [expr {double($w) / $ng}]

    if {$sheet(junctions) eq "uniform"} {
        set drain [expr {$ng > 1 ? $ng / 2 : 1}]
        set source [expr {$ng > 1 ? $ng - $drain + 1 : 1}]
        return [list \
            [expr {$drain * $finger * $end_strip}] [expr {$drain * 2 * ($finger + $end_strip)}] \
            [expr {$source * $finger * $end_strip}] [expr {$source * 2 * ($finger + $end_strip)}]]
    }

    # Give the source both outer strips when ng is even, the drain the inner ones first
    if {$ng == 1} {
        set side [strips 1 1 $finger]
        return [concat $side $side]
    }
    set drain [expr {$ng % 2 == 0 ? $ng / 2 : ($ng + 1) / 2}]
    set source [expr {$ng + 1 - $drain}]
    if {$ng % 2 == 0} {
        return [concat [strips $drain 0 $finger] [strips $source 2 $finger]]
    }
    concat [strips $drain 1 $finger] [strips $source 1 $finger]
}

# Split w=, l=, ng= settings from the trailing note
proc schematic::options {name arguments defaults} {
    array set option $defaults
    set option(note) ""
    foreach argument $arguments {
        if {[regexp {^(w|l|ng)=(\S+)$} $argument -> key value]} {
            if {![info exists option($key)]} {
                error "$name: $key= does not apply here"
            }
            set option($key) $value
        } else {
            set option(note) $argument
        }
    }
    if {$option(w) eq ""} {
        error "$name: missing w="
    }
    array get option
}

proc schematic::mos {model name drain gate source body arguments} {
    variable library
    array set option [options $name $arguments {w "" l 0.13 ng 1}]
    lassign [place] x y
    lassign [junction_sizes $option(w) $option(ng)] ad pd as ps

    set w [number $option(w)]
    set l [number $option(l)]

    # Override the symbol format so the netlist carries the junctions
    set attributes [join [list \
        "name=$name l=${l}u w=${w}u ng=$option(ng) m=1 model=$model spiceprefix=X" \
        {format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"} \
        "as=[number $as]p ad=[number $ad]p ps=[number $ps]u pd=[number $pd]u"] \n]
    emit "C {$library/$model.sym} $x $y 0 0 {$attributes}"

    # Put the drain on top for NMOS, the source for PMOS
    if {[string match *nmos $model]} {
        set top $drain
        set bottom $source
    } else {
        set top $source
        set bottom $drain
    }
    label [expr {$x - 20}] $y $gate left
    label [expr {$x + 20}] $y $body
    label [expr {$x + 20}] [expr {$y - 30}] $top
    label [expr {$x + 20}] [expr {$y + 30}] $bottom
    note $x $y $option(note)
}

proc schematic::lv_nmos {name d g s b args} {mos sg13_lv_nmos $name $d $g $s $b $args}
proc schematic::lv_pmos {name d g s b args} {mos sg13_lv_pmos $name $d $g $s $b $args}
proc schematic::hv_nmos {name d g s b args} {mos sg13_hv_nmos $name $d $g $s $b $args}
proc schematic::hv_pmos {name d g s b args} {mos sg13_hv_pmos $name $d $g $s $b $args}

# Label the two pins of a vertical two-terminal device
proc schematic::two_pins {x y plus minus text} {
    label $x [expr {$y - 30}] $plus
    label $x [expr {$y + 30}] $minus
    note $x $y $text
}

# Place a MIM capacitor, square unless l= is given
proc schematic::cmim {name plus minus args} {
    variable library
    variable sheet
    array set option [options $name $args {w "" l ""}]
    if {$option(l) eq ""} {
        set option(l) $option(w)
    }
    lassign [place] x y
    set w [number $option(w)]$sheet(passive)
    set l [number $option(l)]$sheet(passive)
    emit "C {$library/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
    two_pins $x $y $plus $minus $option(note)
}

# Place a resistor with its body on VSS
proc schematic::resistor {model name plus minus arguments} {
    variable library
    variable sheet
    array set option [options $name $arguments {w "" l ""}]
    if {$option(l) eq ""} {
        error "$name: missing l="
    }
    lassign [place] x y
    set w [number $option(w)]$sheet(passive)
    set l [number $option(l)]$sheet(passive)
    emit "C {$library/$model.sym} $x $y 0 0 {name=$name w=$w l=$l model=$model body=VSS spiceprefix=X b=0 m=1}"
    two_pins $x $y $plus $minus $option(note)
}

proc schematic::rppd {name plus minus args} {resistor rppd $name $plus $minus $args}
proc schematic::rhigh {name plus minus args} {resistor rhigh $name $plus $minus $args}

# Place an ideal capacitor for a parasitic estimate that the PDK models leave out
proc schematic::capa {name plus minus value {text ""}} {
    lassign [place] x y
    emit "C {capa.sym} $x $y 0 0 {name=$name m=1 value=$value footprint=1206 device=\"estimate\"}"
    two_pins $x $y $plus $minus $text
}

# Return the finished sheet
proc schematic::text {} {
    variable sheet
    set header {
        {v {xschem version=3.4.7 file_version=1.2}}
        {G {}} {K {}} {V {}} {S {}} {E {}}
    }
    set banner "T {Generated by $sheet(source), do not edit by hand} -400 -160 0 0 0.3 0.3 {}"
    return "[join [concat $header [list $banner] $sheet(lines)] \n]\n"
}
