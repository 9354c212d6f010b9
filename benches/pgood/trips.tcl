# PGOOD trip measurement

namespace eval trips {}

# Read a sweep that wrdata wrote with its vector names
# Returns a dictionary of the columns vout, pgood and vin.
proc trips::read_sweep {path} {
    if {![file exists $path]} {
        error "no sweep at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set columns [dict create]
    foreach {key vector} {vout v(vout) pgood v(pgood) vin v(vin)} {
        set index [lsearch -exact $names $vector]
        if {$index < 0} {
            error "[file tail $path] has no column $vector"
        }
        dict set columns $key $index
    }

    set sweep [dict create vout {} pgood {} vin {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "[file tail $path] line $row has [llength $words] values, not [llength $names]"
        }
        dict for {key index} $columns {
            set value [lindex $words $index]
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                error "[file tail $path] line $row has '$value' for $key"
            }
            dict lappend sweep $key $value
        }
    }
    if {[llength [dict get $sweep vout]] < 3} {
        error "[file tail $path] holds fewer than 3 points"
    }
    return $sweep
}

# Find VOUT where PGOOD crosses half the supply, once, in the named direction
# A rising sweep must start with PGOOD low and end high, a falling one the other way.
proc trips::edge {sweep direction} {
    set vout [dict get $sweep vout]
    set pgood [dict get $sweep pgood]
    set vin [dict get $sweep vin]
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    if {$direction ni {rise fall}} {
        error "unknown direction $direction"
    }

    # Check the sweep's direction
    for {set i 1} {$i < [llength $vout]} {incr i} {
        if {$sign * ([lindex $vout $i] - [lindex $vout [expr {$i - 1}]]) <= 0} {
            error "VOUT does not [expr {$sign > 0 ? "rise" : "fall"}] at every step of the $direction sweep"
        }
    }

    # Collect the crossings of half the supply
    set crossings {}
    set previous ""
    for {set i 0} {$i < [llength $vout]} {incr i} {
        set above [expr {[lindex $pgood $i] - [lindex $vin $i] / 2.0}]
        if {$previous ne "" && ($previous > 0) != ($above > 0)} {
            set low [lindex $vout [expr {$i - 1}]]
            set high [lindex $vout $i]
            lappend crossings [expr {$low + ($high - $low) * $previous / ($previous - $above)}]
        }
        set previous $above
        if {$i == 0} {
            set first $above
        }
    }
    if {$sign * $first > 0 || $sign * $previous <= 0} {
        set start [expr {$first > 0 ? "high" : "low"}]
        set end [expr {$previous > 0 ? "high" : "low"}]
        error "PGOOD starts $start and ends $end in the $direction sweep, so it has no $direction edge"
    }
    if {[llength $crossings] != 1} {
        error "PGOOD crosses half the supply [llength $crossings] times in the $direction sweep"
    }
    return [lindex $crossings 0]
}

# Measure both trips and the hysteresis from a rising and a falling sweep
proc trips::measure {rise_path fall_path} {
    set rise [trips::edge [trips::read_sweep $rise_path] rise]
    set fall [trips::edge [trips::read_sweep $fall_path] fall]
    return [dict create trip_v $rise trip_fall_v $fall hysteresis_mv [expr {($rise - $fall) * 1e3}]]
}
