#!/usr/bin/env tclsh
# CURB model fit and model tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
set cases [file join $root tests cases model]
source [file join $root benches model fit.tcl]

# Compare within 0.1%, which catches a factor of 2 or a swapped sign
proc near {got expected} {
    expr {[string is double -strict $got]
        && abs($got - $expected) <= 1e-3 * abs($expected) + 1e-15}
}

# Judge one case: its call, then each expectation
proc judge {case} {
    global cases
    set figures {}
    set parameters {}
    set call ""
    set checks {}
    foreach line [dict get $case lines] {
        set word [lindex [split $line] 0]
        set rest [string trim [string range $line [string length $word] end]]
        switch -- $word {
            read {
                set handle [open [file join $cases $rest]]
                set figures [fit::read_figures [read $handle]]
                close $handle
            }
            parameters {set parameters $rest}
            call {set call $rest}
            expect - contains - fails {lappend checks $word $rest}
            default {return [list 0 "unknown line '$line'"]}
        }
    }
    if {$call eq "" || ![llength $checks]} {
        return [list 0 "has no call or no expectation"]
    }

    set status [catch {eval $call} result]
    foreach {kind text} $checks {
        switch -- $kind {
            fails {
                if {!$status} {return [list 0 "passed, giving '$result'"]}
                if {[string first $text $result] < 0} {return [list 0 "failed with '$result'"]}
            }
            contains {
                if {$status} {return [list 0 "failed with '$result'"]}
                if {[string first $text $result] < 0} {return [list 0 "gave no '$text'"]}
            }
            expect {
                if {$status} {return [list 0 "failed with '$result'"]}
                foreach {key value} $text {
                    set got [expr {$key eq "value" ? $result : [dict get $result $key]}]
                    if {![near $got $value]} {return [list 0 "$key = $got, expected $value"]}
                }
            }
        }
    }
    return [list 1 ""]
}

# Run the fit cases, file by file
foreach file [lsort [glob -directory $cases *.txt]] {
    puts "[file rootname [file tail $file]]"
    set handle [open $file]
    set text [read $handle]
    close $handle
    set case {}
    foreach line [concat [split $text \n] [list "case"]] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string match "case*" $line]} {
            if {[llength $case]} {
                lassign [judge $case] ok message
                check [dict get $case name] $ok $message
            }
            set case [dict create name [string trim [string range $line 4 end]] lines {}]
        } else {
            dict lappend case lines $line
        }
    }
}

# Run the model's own checks in Icarus
puts "model"
flush stdout
set build [file join $root build tests model]
file mkdir $build
set image [file join $build curb_model_check.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl curb_model.sv] \
        [file join $root tests model curb_model_check.sv] 2>@1} message]} {
    check "model compiles" 0 $message
} else {
    catch {exec vvp -n $image 2>@1} output
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^(ok|FAILED)\s+(.*)$} $line -> verdict name]} {
            incr seen
            set text ""
            regexp {^(.*?): (.*)$} $name -> name text
            check $name [expr {$verdict eq "ok"}] $text
        }
    }
    if {!$seen} {
        check "model checks ran" 0 $output
    }
}

finish
