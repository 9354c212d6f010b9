#!/usr/bin/env tclsh
# Routed netlist to SPICE

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh flow/gates.tcl ROUTED_VERILOG CELL_SPICE OUTPUT"
    exit 2
}
lassign $argv verilog_path library_path output_path

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the pin order of every kit cell
set pin_order [dict create]
set transistors [dict create]
set cell ""
foreach line [split [read_text $library_path] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [string trim $pins]
        dict set transistors $cell 0
    } elseif {$cell ne "" && [regexp -nocase {^x} $line]} {
        dict incr transistors $cell
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set cell ""
    }
}
if {[dict size $pin_order] == 0} {
    puts stderr "no cells in $library_path"
    exit 1
}

# Split the netlist into statements, keeping escaped names whole
set text [read_text $verilog_path]
regsub -all {//[^\n]*} $text "" text
regsub -all {/\*.*?\*/} $text "" text
set module ""
set ports {}
set aliases [dict create]
set instances {}
foreach statement [split $text ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} continue
    if {[regexp {^module (\S+) \((.*)\)$} $statement -> module port_list]} {
        foreach port [split $port_list ","] {
            lappend ports [string trim $port]
        }
    } elseif {[regexp {^(input|output|inout|wire) } $statement]} {
        if {[string match {*\[*:*\]*} $statement] && ![string match {*\\*} $statement]} {
            puts stderr "bus declarations are not handled: $statement"
            exit 1
        }
    } elseif {[regexp {^assign (\S+) = (\S+)$} $statement -> left right]} {
        dict set aliases $left $right
    } elseif {[regexp {^(\S+) (\\\S+ |\S+) ?\((.*)\)$} $statement -> master name connections]} {
        set pins [dict create]
        foreach {all pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $connections] {
            dict set pins $pin [string trim $net]
        }
        lappend instances [list $master [string trim $name] $pins]
    } else {
        puts stderr "unreadable statement: $statement"
        exit 1
    }
}
if {$module eq "" || [llength $instances] == 0} {
    puts stderr "no module with instances in $verilog_path"
    exit 1
}

# Name nets for SPICE
set names [dict create]
proc spice_net {net} {
    global names aliases
    set guard 0
    while {[dict exists $aliases $net] && [incr guard] < 100} {
        set net [dict get $aliases $net]
    }
    if {[regexp {^1'b([01])$} $net -> bit]} {
        return [expr {$bit ? "VDD" : "VSS"}]
    }
    if {![dict exists $names $net]} {
        set name [string map {\\ "" \[ _ \] _ . _ $ _} $net]
        if {[lsearch -exact [dict values $names] $name] >= 0} {
            set name "${name}_[dict size $names]"
        }
        dict set names $net $name
    }
    return [dict get $names $net]
}
foreach port $ports {
    dict set names $port [string toupper $port]
}

# Write one line for each instance
set lines {}
set dropped [dict create]
set used [dict create]
set unconnected 0
foreach instance $instances {
    lassign $instance master name pins
    if {![dict exists $pin_order $master]} {
        puts stderr "cell $master of instance $name has no SPICE model"
        exit 1
    }
    if {[dict get $transistors $master] == 0} {
        dict incr dropped $master
        continue
    }
    dict incr used $master
    set nodes {}
    foreach pin [dict get $pin_order $master] {
        if {$pin eq "VDD" || $pin eq "VSS"} {
            lappend nodes $pin
        } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
            lappend nodes [spice_net [dict get $pins $pin]]
        } else {
            lappend nodes "open[incr unconnected]"
        }
    }
    lappend lines "x[string map {\\ "" \[ _ \] _ . _ $ _} $name] [join $nodes] $master"
}

# Write the subcircuit
set channel [open $output_path w]
puts $channel "* $module, routed gate-level netlist on the kit's cells"
puts $channel "* Typed out by flow/gates.tcl from [file tail $verilog_path]."
puts $channel "* The flow writes its netlist without the fill cells, which have no transistors,"
puts $channel "* and the kit has no tap cells."
if {[dict size $dropped] > 0} {
    puts $channel "* Cells without transistors are left out:"
    dict for {master count} $dropped {
        puts $channel "*   $master $count"
    }
}
puts $channel ""
puts $channel ".subckt $module [string toupper [join $ports]] VDD VSS"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $module"
close $channel

# Report the cells
set total 0
dict for {master count} $used {
    incr total $count
}
puts "gates: $total instances of [dict size $used] kit cells written to $output_path"
dict for {master count} $dropped {
    puts "gates: left out $count $master, which has no transistors"
}
