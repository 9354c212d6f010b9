#!/usr/bin/env tclsh
# Noise bench measurement tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
source [file join $root benches noise spectrum.tcl]
set cases [file join $root tests cases noise]

proc table {name} {
    global cases
    set handle [open [file join $cases $name.txt]]
    set text [read $handle]
    close $handle
    return [spectrum::read_table $text]
}

proc near {value expected {tolerance 1e-3}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Densities and integrals with known answers
# A white density, a single pole at 1 MHz and a 1/f power on a 20-point-a-decade grid.
puts "reading known spectra"
set white [table white]
set value [spectrum::density $white 1e7]
check white_density [near $value 2e-9] "= $value, expected 2e-9"
set value [spectrum::rms $white 1e3 1e9]
set expected [expr {2e-9 * sqrt(1e9 - 1e3)}]
check white_rms [near $value $expected] "= $value, expected $expected"
set value [spectrum::rms $white 1e6 1e9]
set expected [expr {2e-9 * sqrt(1e9 - 1e6)}]
check white_rms_part [near $value $expected] "= $value over 1 MHz to 1 GHz, expected $expected"

set pole [table pole]
set value [spectrum::density $pole 1e7]
set expected [expr {10e-9 / sqrt(101)}]
check pole_density [near $value $expected] "= $value at 10 MHz, expected $expected"
set value [spectrum::density $pole 1.5e7]
set expected [expr {10e-9 / sqrt(1 + 15 * 15)}]
check pole_between_rows [near $value $expected 2e-3] "= $value at 15 MHz, expected $expected"
set value [spectrum::rms $pole 1e3 1e9]
set expected [expr {10e-9 * sqrt(1e6 * (atan(1e3) - atan(1e-3)))}]
check pole_rms [near $value $expected 5e-3] "= $value, expected $expected"

set flicker [table flicker]
set value [spectrum::rms $flicker 1e3 1e9]
set expected [expr {sqrt(1e-9 * log(1e6))}]
check flicker_rms [near $value $expected] "= $value, expected $expected"

# Current through 1 pF from the pole's voltage
puts "checking the injected current"
set injected [spectrum::current $pole]
set value [expr {1e-12 * [spectrum::density $injected 1e8]}]
set expected [expr {2 * acos(-1) * 1e8 * 1e-12 * 10e-9 / sqrt(1 + 1e4)}]
check inject_density [near $value $expected] "= $value A at 100 MHz, expected $expected"
set value [expr {1e-12 * [spectrum::rms $injected 1e3 1e9]}]
set expected [expr {2 * acos(-1) * 1e-12 * 10e-9 * pow(1e6, 1.5) \
    * sqrt((1e3 - atan(1e3)) - (1e-3 - atan(1e-3)))}]
check inject_rms [near $value $expected 5e-3] "= $value A, expected $expected"

# Worst phase, with unequal values in both orders
puts "picking the worst phase"
lassign [spectrum::worst {a 2e-9 b 3e-9}] phase value
check worst_second [expr {$phase eq "b" && $value == 3e-9}] "= $phase $value, expected b 3e-9"
lassign [spectrum::worst {a 3e-9 b 2e-9}] phase value
check worst_first [expr {$phase eq "a" && $value == 3e-9}] "= $phase $value, expected a 3e-9"
check worst_none [catch {spectrum::worst {}} message] $message
check worst_garbled [catch {spectrum::worst {a 2e-9 b nan}} message] $message
check worst_text [catch {spectrum::worst {a 2e-9 b failed}} message] $message

# Refuse a bad table or a frequency outside it
puts "refusing bad input"
foreach name {garbled words one_row falling negative empty} {
    check $name [catch {table $name} message] $message
}
check missing [catch {table absent} message] $message
check below_table [catch {spectrum::density $white 500} message] $message
check above_table [catch {spectrum::rms $white 1e3 2e9} message] $message
check empty_band [catch {spectrum::rms $white 1e6 1e6} message] $message

finish
