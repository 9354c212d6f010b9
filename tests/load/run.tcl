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
check logic_supply [near [dict get $logic logic_supply_w] 52.5e-6] "logic_supply_w [dict get $logic logic_supply_w]"

# Refuse a bad log
puts "refusing bad logs"
foreach name {error garbled fallback} {
    check $name [catch {power::read_log [log $name]} message] $message
}
set empty [power::read_log [log empty]]
check empty [catch {power::require $empty vout_avg pump_mw} message] $message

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
