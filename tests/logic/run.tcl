#!/usr/bin/env tclsh
# Test controller testbench

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
file mkdir build/logic
set image build/logic/curb_test_tb.vvp

# Build
puts "building $image"
if {[catch {exec iverilog -g2012 -Wall -o $image rtl/curb_test.sv tests/logic/curb_test_tb.sv 2>@1} message]} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}

# Run and pass the progress through
# The summary is the last line that the testbench prints, ahead of the simulator's own $finish note.
set summary ""
set pipe [open "|vvp -n $image 2>@1" r]
while {[gets $pipe line] >= 0} {
    if {[string match {*$finish called*} $line]} continue
    puts $line
    flush stdout
    if {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
        set summary $line
    }
}
if {[catch {close $pipe}] || $summary eq ""} {
    puts "testbench ended without a summary"
    puts "0 passed, 1 failed"
    exit 1
}
exit [expr {$failed != 0}]
