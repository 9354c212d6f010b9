#!/usr/bin/env tclsh
# Load bench figure tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
source [file join $root benches load power.tcl]
set cases [file join $root tests cases load]

proc log {name} {
    global cases
    set handle [open [file join $cases $name.log]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-3 * abs($expected)}]
}

# Read the logs of both decks
puts "reading logs"
set analog [power::read_log [log analog]]
check analog_vout [near [dict get $analog vout_avg] 2.3381] "vout_avg [dict get $analog vout_avg]"
check analog_power [near [dict get $analog pump_mw] 0.26] "pump_mw [dict get $analog pump_mw]"
check analog_statistics [expr {![dict exists $analog Stack]}] "the simulator's own statistics are left out"
set logic [power::read_log [log logic]]
check logic_supply [near [dict get $logic logic_supply_w] 24.588e-6] "logic_supply_w [dict get $logic logic_supply_w]"

# Refuse a bad log
puts "refusing bad logs"
foreach name {error garbled fallback} {
    check $name [catch {power::read_log [log $name]} message] $message
}
set empty [power::read_log [log empty]]
check empty [catch {power::require $empty vout_avg pump_mw} message] $message

# Hold the logic to RUN, and refuse each output or the gated clock out of it
puts "checking the logic's state"
check run_state [expr {![catch {power::check_run_state $logic} message]}] $message
foreach {name value} {
    logic_pump_en_min 0.6 logic_pull_en_max 0.6 logic_done_max 1.19
    logic_sdo_max 0.6 logic_gated_clock_max 0.6
} {
    set left [dict replace $logic $name $value]
    check left_$name [catch {power::check_run_state $left} message] $message
}
check run_state_missing [catch {power::check_run_state [dict remove $logic logic_gated_clock_max]} message] $message
check run_state_no_supply [catch {power::check_run_state [dict replace $logic logic_vin_min 0]} message] $message

# Start the flops in a known state
# Unequal bits and a register that resets to 1 show a swapped bit or a lost inversion.
puts "setting the flops' state"
proc netlist {name} {
    global cases
    set handle [open [file join $cases $name.spice]]
    set text [read $handle]
    close $handle
    return $text
}
set state {armed 1 count 1 state 2 pull_en 0}
set lines [split [power::state_ic [netlist gates] xlogic.xtest $state 1.2] \n]
check state_flops [expr {[llength $lines] == 5}] "[llength $lines] lines"
foreach {instance follower inverse} {
    armed__DFFE_PN0P_ 1.2 0
    count_0___DFFE_PN0P_ 1.2 0
    count_2___DFFE_PN0P_ 0 1.2
    state_1___DFF_PN1_ 0 1.2
    pull_en__DFFE_PN1P_ 1.2 0
} {
    set expected ".ic v(xlogic.xtest.x$instance.net5)=$follower v(xlogic.xtest.x$instance.net2)=$inverse"
    check state_$instance [expr {[lsearch -exact $lines $expected] >= 0}] $expected
}
check state_missing_register [catch {power::state_ic [netlist gates] xlogic.xtest {armed 1 count 1 state 2} 1.2} message] $message
check state_extra_register [catch {power::state_ic [netlist gates] xlogic.xtest [concat $state stuck 0] 1.2} message] $message
check state_unknown_flop [catch {power::state_ic [netlist gates_scan] xlogic.xtest {armed 1 count 1} 1.2} message] $message
check state_unnamed_flop [catch {power::state_ic [netlist gates_unnamed] xlogic.xtest {armed 1} 1.2} message] $message
check state_no_flops [catch {power::state_ic "" xlogic.xtest $state 1.2} message] $message

# Add the logic's share
# The logic's watts become milliwatts, so a lost factor of 1000 moves the sum far off.
puts "adding the logic's power"
set total [power::total_mw 0.26 52.5e-6 0.15e-6]
check total [near $total 0.31265] "total $total mW"
check total_negative [catch {power::total_mw 0.26 -52.5e-6 0} message] $message
check total_garbled [catch {power::total_mw 0.26 abc 0} message] $message

# Efficiency, and the same numbers in the wrong places
puts "efficiency"
set efficiency [power::efficiency 2.4 50 0.3]
check efficiency [near $efficiency 0.4] "efficiency $efficiency"
set swapped [power::efficiency 2.4 0.3 50]
check efficiency_swapped [expr {![near $swapped 0.4]}] "load and power swapped give $swapped"
check efficiency_zero_power [catch {power::efficiency 2.4 50 0} message] $message
check efficiency_negative_load [catch {power::efficiency 2.4 -50 0.3} message] $message

finish
