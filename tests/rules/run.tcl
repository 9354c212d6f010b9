#!/usr/bin/env tclsh
# Layout rule script tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set cases_folder build/rules/cases
set log_folder build/rules/test
file delete -force $cases_folder $log_folder
file mkdir $log_folder
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Script, GDS, cell, expected verdict, text that the verdict line must hold
set layouts $cases_folder/rule_cases.gds
set cases [list \
    wide_metal $layouts m1e_space_under fail "(M1.e 1)" \
    wide_metal $layouts m1e_space_at pass "" \
    wide_metal $layouts m1e_width_at pass "" \
    wide_metal $layouts m1e_run_at pass "" \
    wide_metal $layouts m1e_run_under pass "" \
    wide_metal $layouts m1f_space_under fail "(M1.f 1)" \
    wide_metal $layouts m1f_space_at pass "" \
    wide_metal $layouts m1f_width_at pass "" \
    wide_metal $layouts m1f_run_at pass "" \
    wide_metal $layouts m1f_run_under pass "" \
    wide_metal $layouts m2e_space_under fail "(M2.e 1)" \
    wide_metal $layouts m2e_space_at pass "" \
    wide_metal $layouts m2e_width_at pass "" \
    wide_metal $layouts m2e_run_at pass "" \
    wide_metal $layouts m2e_run_under pass "" \
    wide_metal $layouts m2f_space_under fail "(M2.f 1)" \
    wide_metal $layouts m2f_space_at pass "" \
    wide_metal $layouts m2f_width_at pass "" \
    wide_metal $layouts m2f_run_at pass "" \
    wide_metal $layouts m2f_run_under pass "" \
    wide_metal $layouts m3e_space_under fail "(M3.e 1)" \
    wide_metal $layouts m3e_space_at pass "" \
    wide_metal $layouts m4e_space_under fail "(M4.e 1)" \
    wide_metal $layouts m4e_space_at pass "" \
    wide_metal $layouts m5e_space_under fail "(M5.e 1)" \
    wide_metal $layouts m5e_space_at pass "" \
    wide_metal $layouts m5f_space_under fail "(M5.f 1)" \
    wide_metal $layouts tm2_space_under fail "(TM2.bR 1)" \
    wide_metal $layouts tm2_space_at pass "" \
    wide_metal $layouts tm2_width_at pass "" \
    wide_metal $layouts tm2_run_at pass "" \
    wide_metal $layouts tm2_run_under pass "" \
    wide_metal $layouts m1e_notch_under fail "(M1.e 1)" \
    wide_metal $layouts m1e_notch_at pass "" \
    wide_metal $layouts m1e_facing_wide fail "(M1.e 1)" \
    wide_metal $layouts m2e_shifted_run_under pass "" \
    wide_metal $layouts m2e_shifted_run_over fail "(M2.e 1)" \
    wide_metal $layouts m1e_short_wide_part pass "" \
    wide_metal $layouts m1e_long_wide_part fail "(M1.e 1)" \
    wide_metal $layouts empty pass "" \
    latchup $layouts lub_tie_at pass "within 20 um" \
    latchup $layouts lub_tie_beyond fail "farther than 20 um" \
    latchup $layouts lub_corner_near pass "within 20 um" \
    latchup $layouts lub_corner_far fail "farther than 20 um" \
    latchup $layouts lub_strip_one_end fail "farther than 20 um" \
    latchup $layouts lub_strip_both_ends pass "within 20 um" \
    latchup $layouts lub_nwell_pplus fail "farther than 20 um" \
    latchup $layouts lub_blocked_tie fail "no substrate tie" \
    latchup $layouts lub_no_tie fail "no substrate tie" \
    latchup $layouts lub_placed_near pass "within 20 um" \
    latchup $layouts lub_placed_far fail "farther than 20 um" \
    latchup $layouts lub_nwell_tap pass "no N+ outside NWell" \
    latchup $layouts lub_tie_only pass "no N+ outside NWell" \
    latchup $layouts lub_unimplanted pass "no N+ outside NWell" \
    latchup $layouts empty pass "no N+ outside NWell" \
]

# Broken or absent layouts
foreach script {latchup wide_metal} {
    lappend cases \
        $script $cases_folder/missing.gds lub_tie_at error "is missing" \
        $script $cases_folder/truncated.gds lub_tie_at error "is unreadable" \
        $script $cases_folder/text.gds lub_tie_at error "is unreadable" \
        $script $cases_folder/empty.gds lub_tie_at error "is empty" \
        $script $layouts nocell error "has no cell nocell"
}

proc run_script {script gds cell kit} {
    global python
    set command [list $python rules/$script.py $gds $cell]
    if {$kit ne ""} {
        set command [linsert $command 0 env PDK_ROOT=$kit]
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

set passed 0
set failed 0
set codes {pass 0 fail 1 error 2}

proc judge {script gds cell expect detail {kit ""}} {
    global passed failed codes log_folder
    lassign [run_script $script $gds $cell $kit] status output
    set name "$script [file tail $gds] $cell"
    set log $log_folder/${script}_[file rootname [file tail $gds]]_$cell.log
    set handle [open $log w]
    puts $handle $output
    close $handle

    # Compare the exit status and the verdict line
    set verdict [lindex [split $output \n] end]
    set word [string toupper $expect]
    set good [expr {$status == [dict get $codes $expect]
                    && [string match "* $word $cell:*" " $verdict"]
                    && ($detail eq "" || [string first $detail $verdict] >= 0)}]
    if {$good} {
        incr passed
        puts "ok      $name: [string trim "$expect $detail"]"
    } else {
        incr failed
        puts "FAILED  $name: expected [string trim "$expect $detail"], got exit $status"
        foreach line [lrange [split $output \n] end-3 end] {
            puts "        $line"
        }
    }
    flush stdout
}

# Generate the layouts
puts "writing test layouts to $cases_folder"
if {[catch {exec $python tests/cases/rules/make_cases.py $cases_folder 2>@1} message]} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}
puts $message

# Run every case
foreach {script gds cell expect detail} $cases {
    judge $script $gds $cell $expect $detail
}

# Run without the kit's layer table
judge latchup $layouts lub_tie_at error "no layer table" [file join $root build rules nokit]

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
