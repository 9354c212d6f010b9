# CURB model fit

namespace eval fit {}
source [file join [file dirname [file dirname [file normalize [info script]]]] pgood trips.tcl]

# Stop on anything that is not a finite number
proc fit::require {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$name is not a number: '$value'"
        }
    }
}

# Collect every "name = number" line of a simulator's output
proc fit::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Look up a figure that must have been printed
proc fit::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "$name was not measured"
    }
    set value [dict get $figures $name]
    fit::require $name $value
    return $value
}

# Draw the output line through two settled loads
proc fit::output {current_a vout_a current_b vout_b} {
    fit::require current_a $current_a vout_a $vout_a current_b $current_b vout_b $vout_b
    if {$current_b <= $current_a} {
        error "the second load ($current_b A) must exceed the first ($current_a A)"
    }
    set rout [expr {($vout_a - $vout_b) / ($current_b - $current_a)}]
    if {$rout <= 0} {
        error "VOUT rises with load ($vout_a V at $current_a A, $vout_b V at $current_b A)"
    }
    set vout_open [expr {$vout_a + $rout * $current_a}]
    return [dict create vout_open $vout_open rout $rout]
}

# Draw the ripple line through the same two loads
proc fit::ripple {current_a ripple_a current_b ripple_b} {
    fit::require current_a $current_a ripple_a $ripple_a current_b $current_b ripple_b $ripple_b
    if {$current_b <= $current_a} {
        error "the second load ($current_b A) must exceed the first ($current_a A)"
    }
    if {$ripple_a < 0 || $ripple_b < 0} {
        error "negative ripple ($ripple_a V, $ripple_b V)"
    }
    set slope [expr {($ripple_b - $ripple_a) / ($current_b - $current_a)}]
    set open [expr {$ripple_a - $slope * $current_a}]
    return [dict create ripple_open [expr {max($open, 0.0)}] ripple_slope $slope]
}

# Fit a delayed exponential through two crossings of the start-up
# The crossings are at the fractions low and high of the step from v_start to v_final.
proc fit::start {t_enable t_low t_high low high} {
    fit::require t_enable $t_enable t_low $t_low t_high $t_high low $low high $high
    if {!($low > 0 && $low < $high && $high < 1)} {
        error "crossing fractions $low and $high must rise within 0 to 1"
    }
    if {!($t_enable < $t_low && $t_low < $t_high)} {
        error "start-up crossings out of order (enable $t_enable s, $low at $t_low s, $high at $t_high s)"
    }
    set tau [expr {($t_high - $t_low) / log((1 - $low) / (1 - $high))}]
    set delay [expr {$t_low - $t_enable + $tau * log(1 - $low)}]
    if {$delay < 0} {
        error "start-up rises too early for a delayed exponential (delay $delay s)"
    }
    return [dict create start_delay $delay tau_start $tau]
}

# Take the pull time constant from the fall to 1/e of the step
proc fit::pull {t_pull t_fallen} {
    fit::require t_pull $t_pull t_fallen $t_fallen
    if {$t_fallen <= $t_pull} {
        error "VOUT fell before the pull ($t_fallen s against $t_pull s)"
    }
    return [dict create tau_pull [expr {$t_fallen - $t_pull}]]
}

# Check the two trips against the supply and each other
# A falling trip less than 1 mV above the rising one is taken as the rising one.
proc fit::trip {trip trip_fall vin} {
    fit::require trip $trip trip_fall $trip_fall vin $vin
    foreach {name value} [list trip $trip trip_fall $trip_fall] {
        if {$value <= $vin || $value >= 2 * $vin} {
            error "$name of $value V lies outside VIN to 2 VIN"
        }
    }
    if {$trip_fall > $trip + 1e-3} {
        error "falling trip $trip_fall V lies above the rising trip $trip V"
    }
    if {$trip_fall < $trip - 0.1} {
        error "falling trip $trip_fall V lies more than 0.1 V below the rising trip $trip V"
    }
    set trip_fall [expr {min($trip, $trip_fall)}]
    return [dict create trip $trip trip_fall $trip_fall hysteresis [expr {$trip - $trip_fall}]]
}

# Fit both trips from the rising and falling sweeps of the divider and comparator
proc fit::trips {rise_path fall_path vin} {
    set measured [trips::measure $rise_path $fall_path]
    return [fit::trip [dict get $measured trip_v] [dict get $measured trip_fall_v] $vin]
}

# Take the comparator delay from the crossing of the trip to the PGOOD edge
proc fit::delay {t_cross t_edge} {
    fit::require t_cross $t_cross t_edge $t_edge
    if {$t_edge <= $t_cross} {
        error "PGOOD moved before VOUT crossed the trip ($t_edge s against $t_cross s)"
    }
    return [dict create cmp_delay [expr {$t_edge - $t_cross}]]
}

# Compare the model with the transistors, in mV
proc fit::error_mv {vout_model vout_transistors} {
    fit::require vout_model $vout_model vout_transistors $vout_transistors
    return [expr {abs($vout_model - $vout_transistors) * 1e3}]
}

# Write the parameters as a macro that the model's instance takes
proc fit::parameter_file {parameters corner} {
    set names {
        VOUT_OPEN vout_open VIN_FIT vin_fit ROUT rout RIPPLE_OPEN ripple_open
        RIPPLE_SLOPE ripple_slope START_DELAY start_delay TAU_START tau_start TRIP trip
        TRIP_FALL trip_fall CMP_DELAY cmp_delay TAU_PULL tau_pull
    }
    set lines {}
    foreach {parameter key} $names {
        set value [fit::figure $parameters $key]
        lappend lines [format "  .%s(%.8g)" $parameter $value]
    }
    return "// CURB model parameters at $corner\n`define CURB_MODEL_PARAMETERS \\\n[join $lines ", \\\n"]\n"
}
