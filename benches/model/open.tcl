#!/usr/bin/env tclsh
# CURB model bench, open-circuit output

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here fit.tcl]
source [file join $here runs.tcl]

# Fit VOUT_OPEN from the settled output with the divider as the only load, as the model
# bench does, in a run short enough for a planted fault to repeat at every corner.
proc run {} {
    global vdd
    lassign [settled_run open 0] vout_open
    report vout_open_v $vout_open %.5f
    report open_ratio [expr {$vout_open / $vdd}] %.4f
}

if {[catch run message]} {
    say "model: FAILED, $message"
    exit 1
}
