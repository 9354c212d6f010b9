#!/usr/bin/env tclsh
# PGOOD trips from the pgood bench's sweeps

source [file join [file dirname [file normalize [info script]]] trips.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "pgood: SIGNOFF_DIR is not set, so this must run under signoff"
    exit 1
}
set dir $env(SIGNOFF_DIR)

# Measure, and print nothing unless both edges were found
if {[catch {trips::measure [file join $dir pgood_rise.txt] [file join $dir pgood_fall.txt]} figures]} {
    puts "pgood: FAILED, $figures"
    exit 1
}
puts "trip_v = [format %.5f [dict get $figures trip_v]]"
puts "trip_fall_v = [format %.5f [dict get $figures trip_fall_v]]"
puts "hysteresis_mv = [format %.3f [dict get $figures hysteresis_mv]]"
