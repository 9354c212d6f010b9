#!/usr/bin/env tclsh
# Stress and droop measurement tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
set cases [lsort [glob -directory [file join $root tests cases meas] *.sp]]

foreach deck $cases {
    set case [file rootname [file tail $deck]]
    puts "$case"
    flush stdout

    # Read the expected figures from the deck's own comments
    set expected {}
    set absent {}
    set handle [open $deck r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\* expect (\w+) (\S+)$} $line -> figure value]} {
            lappend expected $figure $value
        } elseif {[regexp {^\* expect-fail (\w+)$} $line -> figure]} {
            lappend absent $figure
        }
    }
    close $handle
    if {![llength $expected] && ![llength $absent]} {
        check $case 0 "has no expectation"
        continue
    }

    # Run the deck from its own folder, where its includes are resolved
    cd [file dirname $deck]
    catch {exec ngspice -b [file tail $deck] 2>@1} output

    # Collect every printed figure
    array unset figures
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> figure value] && [string is double -strict $value]} {
            set figures($figure) $value
        }
    }

    # Compare within 1% and 1 mV, which catches a factor of 2 or a swapped sign
    foreach {figure value} $expected {
        if {![info exists figures($figure)]} {
            check $figure 0 "not printed, expected $value"
            continue
        }
        set got $figures($figure)
        set tolerance [expr {0.01 * abs($value) + 1e-3}]
        check $figure [expr {abs($got - $value) <= $tolerance}] "= [format %.4g $got], expected $value"
    }

    # A probe of a missing node must leave its figure unprinted
    foreach figure $absent {
        if {[info exists figures($figure)]} {
            check $figure 0 "printed $figures($figure) with a probed node missing"
        } else {
            check $figure 1 "not printed, as expected with a probed node missing"
        }
    }
}

# Read the subcircuits of the netlists, with their nodes and instances
# The benches tie every node to ground through rshunt, where a misnamed probe would read 0 V
# instead of failing, so each probed name is also looked up in the netlists.
proc read_netlists {files} {
    global nodes instances ports connections lv_nodes
    foreach file $files {
        set handle [open $file r]
        set cell ""
        foreach line [split [string tolower [read $handle]] \n] {
            set tokens [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]
            if {![llength $tokens] || [string match {[*+]*} [lindex $tokens 0]]} continue
            set first [lindex $tokens 0]
            if {$first eq ".subckt"} {
                set cell [lindex $tokens 1]
                set nodes($cell) [lrange $tokens 2 end]
                set ports($cell) [lrange $tokens 2 end]
                set instances($cell) {}
                set lv_nodes($cell) {}
            } elseif {$first eq ".ends"} {
                set cell ""
            } elseif {$cell ne "" && [string index $first 0] eq "x"} {
                lappend nodes($cell) {*}[lrange $tokens 1 end-1]
                lappend instances($cell) $first [lindex $tokens end]
                set connections($cell,$first) [lrange $tokens 1 end-1]
                if {[string match sg13_lv_* [lindex $tokens end]]} {
                    lappend lv_nodes($cell) {*}[lrange $tokens 1 end-1]
                }
            } elseif {$cell ne "" && [string match {[crvlbie]} [string index $first 0]]} {
                lappend nodes($cell) {*}[lrange $tokens 1 2]
            }
        }
        close $handle
    }
}

# Find a probed name below the top instance xdut, or among the bench's own nodes
proc resolve {name top_nodes} {
    global nodes instances
    set path [split [string tolower $name] .]
    if {[llength $path] == 1} {
        return [expr {$name in $top_nodes}]
    }
    if {[lindex $path 0] ne "xdut"} {return 0}
    set cell curb_analog
    foreach instance [lrange $path 1 end-1] {
        if {![info exists instances($cell)]} {return 0}
        set index [lsearch -exact $instances($cell) $instance]
        if {$index < 0 || $index % 2} {return 0}
        set cell [lindex $instances($cell) [expr {$index + 1}]]
    }
    return [expr {[info exists nodes($cell)] && [lindex $path end] in $nodes($cell)}]
}

puts "probe names in the netlists"
flush stdout
set netlists [concat [glob -directory [file join $root spice] curb_*.spice] \
    [glob -nocomplain -directory [file join $root build xschem] curb_*.spice]]
if {[llength $netlists] < 10} {
    check netlists 0 "missing, run make netlist"
} else {
    read_netlists $netlists

    # Take the bench's own nodes from the line that places the macro
    set handle [open [file join $root benches startup.sp] r]
    regexp -line {^xdut (.*) curb_analog$} [read $handle] -> top_line
    close $handle
    set top_nodes [regexp -all -inline {\S+} $top_line]

    set probes {}
    foreach file {curb_stress.meas curb_droop.meas curb_clockloss.meas curb_operating_point.inc} {
        set handle [open [file join $root benches $file] r]
        foreach {-> probe} [regexp -all -inline {v\(([a-z0-9_.]+)\)} [read $handle]] {
            if {![string match pa_* $probe] && $probe ni $probes} {
                lappend probes $probe
            }
        }
        close $handle
    }
    foreach probe $probes {
        check $probe [resolve $probe $top_nodes] "found"
    }

    # A name that the netlists lack must not resolve
    set handle [open [file join $root tests cases meas missing_names.txt] r]
    foreach probe [regexp -all -inline {\S+} [read $handle]] {
        check $probe [expr {![resolve $probe $top_nodes]}] "not found, as expected"
    }
    close $handle
}

# Name a node of the cell below an instance path as the benches probe it
# A port is followed up to the bench's own node, and the macro's ground is 0.
proc probe_name {path node top_nodes} {
    global ports connections instances
    set cells [list curb_analog]
    foreach instance [lrange $path 1 end] {
        set index [lsearch -exact $instances([lindex $cells end]) $instance]
        lappend cells [lindex $instances([lindex $cells end]) [expr {$index + 1}]]
    }
    for {set level [expr {[llength $path] - 1}]} {$level >= 0} {incr level -1} {
        set index [lsearch -exact $ports([lindex $cells $level]) $node]
        if {$index < 0} {
            return [join [concat [lrange $path 0 $level] $node] .]
        }
        if {$level == 0} {
            return [lindex $top_nodes $index]
        }
        set node [lindex $connections([lindex $cells [expr {$level - 1}]],[lindex $path $level]) $index]
    }
}

# Check that each span probe lists every node of its cell's lv devices and nothing else
# A node added to a cell and left out of its probe fails here.
if {[llength $netlists] >= 10} {
    puts "lv span probes against the netlists"
    flush stdout
    set handle [open [file join $root benches curb_stress.meas] r]
    regsub -all {\n\+} [string tolower [read $handle]] { } stress
    close $handle
    set spans {
        {xdut xpump xctrl1} {lv_ctrl1} {xdut xpump xctrl2} {lv_ctrl2}
        {xdut xpump xdrv1} {lv_drv1} {xdut xpump xdrv2} {lv_drv2}
        {xdut xpump xsoft} {lv_soft} {xdut xpullup} {lv_pullup}
        {xdut xclkdet} {lv_clkdet_in1p lv_clkdet_in1n lv_clkdet_in2p lv_clkdet_in2n
            lv_clkdet_timers lv_clkdet_gates lv_clkdet_holdp lv_clkdet_holdn}
    }
    foreach {path probes} $spans {
        set listed {}
        set complete 1
        foreach probe $probes {
            if {![regexp "\\.meas tran $probe max par\\('span20\\((\[^']*)\\)'\\)" $stress -> arguments]} {
                check $probe 0 "has no span20 probe"
                set complete 0
                continue
            }
            set count 0
            foreach argument [split $arguments ,] {
                set argument [string trim $argument]
                regexp {^v\(([a-z0-9_.]+)\)$} $argument -> argument
                lappend listed $argument
                incr count
            }
            if {$count != 20} {
                check $probe 0 "has $count arguments, not 20"
                set complete 0
            }
        }
        set cell curb_analog
        foreach instance [lrange $path 1 end] {
            set cell [lindex $instances($cell) [expr {[lsearch -exact $instances($cell) $instance] + 1}]]
        }
        set wanted {}
        foreach node [lsort -unique $lv_nodes($cell)] {
            set name [probe_name $path $node $top_nodes]
            if {$name ni $wanted} {
                lappend wanted $name
            }
        }
        set missing [lmap name $wanted {expr {$name in $listed ? [continue] : $name}}]
        set extra [lmap name [lsort -unique $listed] {expr {$name in $wanted || $name eq "0" ? [continue] : $name}}]
        check [join $probes ", "] [expr {$complete && ![llength $missing] && ![llength $extra]}] \
            "list the [llength $wanted] lv nodes of $cell (missing: [join $missing], extra: [join $extra])"
    }
}

finish
