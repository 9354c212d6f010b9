# CURB noise spectrum figures

namespace eval spectrum {}

# Read a two-column table of frequency and noise density
# ngspice's wrdata writes one pair a line. A table with fewer than two rows, a value that is not
# a number, a density below zero or a frequency that does not rise stops the bench.
proc spectrum::read_table {text} {
    set table {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 2} {
            error "expected frequency and density, got '[string trim $line]'"
        }
        lassign $words frequency density
        foreach value [list $frequency $density] {
            if {![string is double -strict $value] || $value != $value} {
                error "'$value' is not a number"
            }
        }
        if {$density < 0} {
            error "negative density $density at $frequency Hz"
        }
        if {[llength $table] && $frequency <= [lindex $table end 0]} {
            error "frequency $frequency Hz does not rise"
        }
        lappend table [list $frequency $density]
    }
    if {[llength $table] < 2} {
        error "the table holds [llength $table] rows, too few for a spectrum"
    }
    return $table
}

# Find the table's segment around a frequency
proc spectrum::segment {table frequency} {
    set first [lindex $table 0 0]
    set last [lindex $table end 0]
    if {$frequency < $first * (1 - 1e-9) || $frequency > $last * (1 + 1e-9)} {
        error "$frequency Hz lies outside the table's $first to $last Hz"
    }
    for {set index 1} {$index < [llength $table] - 1} {incr index} {
        if {[lindex $table $index 0] >= $frequency} break
    }
    return [list [lindex $table [expr {$index - 1}]] [lindex $table $index]]
}

# Interpolate the density on log-log axes
proc spectrum::density {table frequency} {
    lassign [segment $table $frequency] low high
    lassign $low f1 d1
    lassign $high f2 d2
    if {$d1 <= 0 || $d2 <= 0} {
        return [expr {$d1 + ($d2 - $d1) * ($frequency - $f1) / ($f2 - $f1)}]
    }
    set slope [expr {log($d2 / $d1) / log($f2 / $f1)}]
    return [expr {$d1 * pow($frequency / $f1, $slope)}]
}

# Power between two frequencies of one segment
# The power density is taken as a power law between the two rows, which is exact for a white,
# 1/f or single-pole slope, so a coarse log grid stays accurate.
proc spectrum::segment_power {f1 p1 f2 p2} {
    if {$p1 <= 0 || $p2 <= 0} {
        return [expr {0.5 * ($p1 + $p2) * ($f2 - $f1)}]
    }
    set ratio [expr {log($f2 / $f1)}]
    set exponent [expr {log($p2 / $p1) / $ratio}]
    if {abs($exponent + 1) < 1e-9} {
        return [expr {$p1 * $f1 * $ratio}]
    }
    return [expr {$p1 * $f1 / ($exponent + 1) * (pow($f2 / $f1, $exponent + 1) - 1)}]
}

# Integrate the power density from one frequency to another, and return the rms
proc spectrum::rms {table from to} {
    if {!($to > $from)} {
        error "the band $from to $to Hz is empty"
    }
    set start [density $table $from]
    set stop [density $table $to]
    set points [list [list $from $start]]
    foreach row $table {
        set frequency [lindex $row 0]
        if {$frequency > $from && $frequency < $to} {
            lappend points $row
        }
    }
    lappend points [list $to $stop]

    set power 0.0
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low f1 d1
        lassign $high f2 d2
        set power [expr {$power + [segment_power $f1 [expr {$d1 * $d1}] $f2 [expr {$d2 * $d2}]]}]
    }
    return [expr {sqrt($power)}]
}

# Largest figure over the phases, with the phase that gives it
proc spectrum::worst {figures} {
    if {![dict size $figures]} {
        error "no phase to choose from"
    }
    set chosen ""
    dict for {phase value} $figures {
        if {![string is double -strict $value] || $value != $value} {
            error "phase $phase has no number: '$value'"
        }
        if {$chosen eq "" || $value > $largest} {
            set chosen $phase
            set largest $value
        }
    }
    return [list $chosen $largest]
}

# Current through a capacitance of one farad driven by a noise voltage, i = 2 pi f C v
proc spectrum::current {table} {
    set result {}
    foreach row $table {
        lassign $row frequency density
        lappend result [list $frequency [expr {2 * acos(-1) * $frequency * $density}]]
    }
    return $result
}
