# CURB load bench figures

namespace eval power {}

# Collect the figures of an ngspice log
# A measurement prints "name = value" with its window behind, and an echo prints the bare pair.
# The simulator's own statistics start with a capital, so only lower-case names are taken.
# An error line, an operating point left to the transient fallback, or a value that is not a
# number stops the bench.
proc power::read_log {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "simulator reported: [string trim $line]"
        }
        if {[string match "*Transient op started*" $line]} {
            error "the operating point converged only through the transient fallback"
        }
        if {[regexp {^([a-z_]\w*)\s+=\s*(\S*)} $line -> name value]} {
            if {![string is double -strict $value] || $value != $value} {
                error "$name has no number: '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Look up figures that must be there
proc power::require {figures args} {
    foreach name $args {
        if {![dict exists $figures $name]} {
            error "$name was not measured"
        }
    }
}

# Add the logic's share to the analog input power
proc power::total_mw {pump_mw logic_supply_w logic_clock_w} {
    foreach value [list $pump_mw $logic_supply_w $logic_clock_w] {
        if {![string is double -strict $value] || $value < 0} {
            error "power '$value' is not a positive number"
        }
    }
    return [expr {$pump_mw + ($logic_supply_w + $logic_clock_w) * 1e3}]
}

# Output power over input power
proc power::efficiency {vout_v load_ua input_mw} {
    if {!($input_mw > 0)} {
        error "input power '$input_mw' mW must be positive"
    }
    if {$vout_v < 0 || $load_ua < 0} {
        error "VOUT $vout_v V and load $load_ua uA must not be negative"
    }
    return [expr {$vout_v * $load_ua * 1e-3 / $input_mw}]
}
