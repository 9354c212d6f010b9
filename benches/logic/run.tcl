#!/usr/bin/env tclsh
# CURB test logic bench

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches logic testbench.tcl]
cd $root
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Run one testbench, and stop the bench if it fails to build or to finish
proc run_bench {name sources pattern} {
    global work
    if {[catch {run_testbench $work $name $sources $pattern} summary]} {
        puts "logic: $summary"
        exit 1
    }
    return $summary
}

# Run the logic around the model
set summary [run_bench curb_logic_tb {rtl/curb_test.sv rtl/curb_model.sv benches/logic/curb_logic_tb.sv} \
    {^\d+ checks, \d+ failed, \d+ unknown outputs$}]
regexp {^(\d+) checks, (\d+) failed, (\d+) unknown outputs$} $summary -> checks checks_failed unknowns

# Run the logic's own cases
set summary [run_bench curb_test_tb {rtl/curb_test.sv tests/logic/curb_test_tb.sv} \
    {^\d+ passed, \d+ failed$}]
regexp {^(\d+) passed, (\d+) failed$} $summary -> cases_passed cases_failed

puts "logic: $checks_failed of $checks checks failed around the model, $unknowns unknown outputs,\
    $cases_failed of [expr {$cases_passed + $cases_failed}] own cases failed"
puts "failures = [expr {$checks_failed + $unknowns + $cases_failed}]"
