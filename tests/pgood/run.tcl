#!/usr/bin/env tclsh
# PGOOD trip measurement tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
source [file join $root benches pgood trips.tcl]
set cases [file join $root tests cases pgood]
set work [file join $root build tests pgood]
file delete -force $work
file mkdir $work

# Run the pgood bench on stand-in blocks and measure its sweeps with the bench's own post
proc run_deck {name blocks} {
    global root cases work
    set folder [file join $work $name]
    file mkdir $folder

    set handle [open [file join $root benches pgood.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [join [concat [lrange $lines 0 0] [list ".param vdd=1.2" \
        ".include [file join $cases $blocks]"] [lrange $lines 1 end]] \n]
    set handle [open [file join $folder bench.sp] w]
    puts -nonewline $handle $deck
    close $handle

    if {[catch {exec sh -c "cd '$folder' && ngspice -b bench.sp" > [file join $folder bench.log] 2>@1}]} {
        error "ngspice failed, see [file join $folder bench.log]"
    }
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root benches pgood post.tcl] 2>@1} output]
    if {$status} {
        error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Judge one case
proc judge {name lines} {
    global cases
    set rise ""
    set fall ""
    set blocks ""
    set expected {}
    set failure ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            rise {set rise [file join $cases [lindex $words 1]]}
            fall {set fall [file join $cases [lindex $words 1]]}
            deck {set blocks [lindex $words 1]}
            expect {lappend expected [lrange $words 1 3]}
            fails {set failure [string trim [string range $line 5 end]]}
            default {return [list 0 "unknown line '$line'"]}
        }
    }
    if {![llength $expected] && $failure eq ""} {
        return [list 0 "has no expectation"]
    }

    if {$blocks ne ""} {
        set status [catch {run_deck [regsub -all {\W+} $name _] $blocks} result]
    } else {
        set status [catch {trips::measure $rise $fall} result]
    }
    if {$failure ne ""} {
        if {!$status} {return [list 0 "passed, giving '$result'"]}
        if {[string first $failure $result] < 0} {return [list 0 "failed with '$result'"]}
        return [list 1 ""]
    }
    if {$status} {
        return [list 0 "failed with '$result'"]
    }
    foreach item $expected {
        lassign $item key value tolerance
        if {![dict exists $result $key]} {
            return [list 0 "gave no $key"]
        }
        set got [dict get $result $key]
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            return [list 0 "$key = $got, expected $value within $tolerance"]
        }
    }
    return [list 1 ""]
}

# Run the cases in order
puts "pgood trips"
set handle [open [file join $cases cases.txt]]
set text [read $handle]
close $handle
set name ""
set lines {}
foreach line [concat [split $text \n] [list "case"]] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[string match "case*" $line]} {
        if {$name ne ""} {
            lassign [judge $name $lines] ok message
            check $name $ok $message
        }
        set name [string trim [string range $line 4 end]]
        set lines {}
    } else {
        lappend lines $line
    }
}

finish
