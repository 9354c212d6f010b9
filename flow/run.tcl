#!/usr/bin/env tclsh
# CURB test controller flow

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow figures.tcl]

if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    puts stderr "usage: tclsh flow/run.tcl WORK_FOLDER"
    exit 2
}
if {![info exists env(FLOW_HOME)]} {
    puts stderr "FLOW_HOME is not set"
    exit 1
}

set results [file join $work results ihp-sg13g2 curb_test base]
set reports [file join $work reports ihp-sg13g2 curb_test base]
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set env(TMPDIR) /tmp

# Start from an empty work folder so that no old report is read
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
file delete -force [file join $work timing.rpt]

# Run the stock flow to the finished design
puts "flow: running the stock flow in $work"
flush stdout
set log [file join $work flow.log]
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish]
set pipe [open "|$command 2>@1" r]
set output [open $log w]
while {[gets $pipe line] >= 0} {
    puts $output $line
    if {[regexp {^Running \S+, stage (\S+)$} $line -> step]
            || [regexp {synth\.sh .*/([0-9]_[0-9a-z_]+)\.log$} $line -> step]} {
        if {![info exists seen($step)]} {
            set seen($step) 1
            puts "flow: $step"
            flush stdout
        }
    }
}
close $output
if {[catch {close $pipe}]} {
    puts "flow: the stock flow failed, see $log"
    exit 1
}

# Time the routed design at each corner
foreach {corner lib} [list slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib] {
    puts "flow: timing the routed design at $corner"
    flush stdout
    set env(CURB_RESULTS) $results
    set env(CURB_TIMING_REPORT) [file join $work timing.rpt]
    set env(CURB_CORNER) $corner
    set env(CURB_LIB) [file join $platform $lib]
    if {[catch {exec openroad -exit -no_init -no_splash [file join $root flow timing.tcl] \
            >& [file join $work timing_$corner.log]}]} {
        puts "flow: timing at $corner failed, see [file join $work timing_$corner.log]"
        exit 1
    }
}

# Print the figures
if {[catch {
    set slack [flow_worst_slack [file join $work timing.rpt]]
    set violations [flow_route_violations [file join $reports 5_route_drc.rpt]]
} message]} {
    puts "flow: $message"
    exit 1
}
puts [format "setup_slack_ns = %.4f" [dict get $slack setup]]
puts [format "hold_slack_ns = %.4f" [dict get $slack hold]]
puts "route_violations = $violations"
