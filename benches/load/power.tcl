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

# Register values in RUN with the pump running and no test, as at the 50 uA operating point
# The reset and PGOOD synchronisers read high and the TEST synchroniser low. The sequencer
# has passed GAP after the pull, which leaves skip set and the count at 0.
namespace eval power {
    variable run_state {
        reset_sync 3 test_sync 0 pgood_sync 3 armed 1 state 0 pull_en 0 pump_en 1
        done 0 sdo 0 count 0 testing 0 skip 1 stuck 0
    }
    variable slave_nodes {
        sg13g2_dfrbpq_1 {net5 net2} sg13g2_dfrbpq_2 {net5 net2}
        sg13g2_dfrbp_1 {net5 net2} sg13g2_dfrbp_2 {net5 net2}
    }
}

# Set every flop of the routed netlist to a register state with .ic on its slave latch
# The first slave node follows Q and the second is its inverse. The flow maps a register that
# resets to 1 onto a reset flop between two inverters and names it _DFF_PN1_ or _DFFE_PN1P_, so
# that flop holds the inverse of the register. Any flop that cannot be placed stops the bench.
proc power::state_ic {netlist path state vdd} {
    variable slave_nodes
    set lines {}
    set seen [dict create]
    foreach line [split $netlist \n] {
        if {![regexp {^x(\S+)\s.*\s(sg13g2_\w+)\s*$} $line -> instance cell]} continue
        if {![regexp {^sg13g2_s?df} $cell]} continue
        if {![dict exists $slave_nodes $cell]} {
            error "flop $instance is a $cell, whose slave latch is not known"
        }
        if {![regexp {^(\w+?)(?:_(\d+)_)?__DFFE?_[PN][PN]([01])P?_$} $instance -> register bit reset]} {
            error "flop $instance does not name its register"
        }
        if {![dict exists $state $register]} {
            error "register $register of flop $instance has no value in the state"
        }
        if {$bit eq ""} {
            set bit 0
        }
        set value [expr {(([dict get $state $register] >> $bit) & 1) ^ $reset}]
        lassign [dict get $slave_nodes $cell] follower inverse
        lappend lines [format ".ic v(%s.x%s.%s)=%s v(%s.x%s.%s)=%s" \
            $path $instance $follower [expr {$value ? $vdd : 0}] \
            $path $instance $inverse [expr {$value ? 0 : $vdd}]]
        dict incr seen $register
    }
    if {[llength $lines] == 0} {
        error "the netlist has no flops"
    }
    dict for {register value} $state {
        if {![dict exists $seen $register]} {
            error "register $register has no flop in the netlist"
        }
    }
    return [join $lines \n]
}

# Check that the logic held RUN over the measured cycles
# pump_en must stay high and pull_en, DONE, SDO and the sequencer's gated clock low, each within
# a tenth of the supply.
proc power::check_run_state {figures} {
    power::require $figures logic_vin_min logic_pump_en_min logic_pull_en_max \
        logic_done_max logic_sdo_max logic_gated_clock_max
    set supply [dict get $figures logic_vin_min]
    if {!($supply > 0)} {
        error "the logic's supply reads $supply V"
    }
    if {[dict get $figures logic_pump_en_min] < 0.9 * $supply} {
        error "pump_en fell to [dict get $figures logic_pump_en_min] V, so the logic left RUN"
    }
    foreach name {pull_en done sdo gated_clock} {
        set value [dict get $figures logic_${name}_max]
        if {$value > 0.1 * $supply} {
            error "$name rose to $value V, so the logic left RUN"
        }
    }
}
