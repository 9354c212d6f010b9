#!/usr/bin/env tclsh
# Flow report reader tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
source [file join $root flow figures.tcl]
set cases [file join $root tests cases flow]

# Expect a reading
proc expect_slack {name file setup hold} {
    global cases
    if {[catch {flow_worst_slack [file join $cases $file]} result]} {
        check $name 0 "read failed: $result"
        return
    }
    set ok [expr {[dict get $result setup] == $setup && [dict get $result hold] == $hold}]
    check $name $ok "got setup [dict get $result setup] and hold [dict get $result hold]"
}

proc expect_violations {name file count} {
    global cases
    if {[catch {flow_route_violations [file join $cases $file]} result]} {
        check $name 0 "read failed: $result"
        return
    }
    check $name [expr {$result == $count}] "got $result violations"
}

# Expect a refusal
proc expect_failure {name command file} {
    global cases
    set failed_as_expected [catch {$command [file join $cases $file]} result]
    check $name $failed_as_expected "read as $result"
}

# Worst of the corners, in both orders
expect_slack "worst slack, slow corner first" timing_slow_first.rpt 6.8889 0.0688
expect_slack "worst slack, fast corner first" timing_fast_first.rpt 6.8889 0.0688
expect_slack "negative slack kept with its sign" timing_negative.rpt -0.4210 -0.0120

# Timing reports that must fail
expect_failure "corner without hold slack" flow_worst_slack timing_missing_hold.rpt
expect_failure "infinite slack" flow_worst_slack timing_infinite.rpt
expect_failure "garbled timing report" flow_worst_slack timing_garbled.rpt
expect_failure "empty timing report" flow_worst_slack timing_empty.rpt
expect_failure "missing timing report" flow_worst_slack timing_absent.rpt

# Routing reports
expect_violations "clean routing report" route_clean.rpt 0
expect_violations "three violations" route_three.rpt 3
expect_failure "garbled routing report" flow_route_violations route_garbled.rpt
expect_failure "missing routing report" flow_route_violations route_absent.rpt

# Routed netlist to SPICE
proc convert {file} {
    global root cases env
    set output [file join $root build flow_tests [file rootname $file].spice]
    file mkdir [file dirname $output]
    file delete $output
    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {[catch {exec tclsh [file join $root flow gates.tcl] [file join $cases $file] $library $output} message]} {
        return [list 0 $message]
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return [list 1 $text]
}

lassign [convert gates_small.v] ok text
set expected [join {
    ".subckt small CLK D Q VDD VSS"
    "x_1_ _0_ D VDD VSS sg13g2_inv_1"
    "xstate_1___DFF_PN0_ state_1_ CLK _0_ _0_ VDD VSS sg13g2_dfrbpq_1"
    "xoutput1 Q state_1_ VDD VSS sg13g2_buf_1"
    ".ends small"
} \n]
check "small netlist in the kit's pin order" [expr {$ok && [string first $expected $text] >= 0}] $text
check "fill cell left out and named" [expr {$ok && ![string match "*FILLER_0_0 *" $text]
    && [string match "*sg13g2_fill_2 1*" $text]}] $text
lassign [convert gates_unknown_cell.v] ok text
check "cell without a SPICE model" [expr {!$ok}] "converted"
lassign [convert gates_garbled.v] ok text
check "garbled netlist" [expr {!$ok}] "converted"

finish
