#!/usr/bin/env tclsh
# Test controller testbench

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches logic testbench.tcl]
cd $root
file mkdir build/logic

# Build and run, and count a testbench that fails to build or to finish as one failure
if {[catch {run_testbench build/logic curb_test_tb {rtl/curb_test.sv tests/logic/curb_test_tb.sv} \
        {^\d+ passed, \d+ failed$}} summary]} {
    puts $summary
    puts "0 passed, 1 failed"
    exit 1
}
regexp {^(\d+) passed, (\d+) failed$} $summary -> passed failed
exit [expr {$failed != 0}]
