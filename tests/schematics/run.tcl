#!/usr/bin/env tclsh
# Schematic netlist tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]
set references [file join $root tests cases schematics]
set output [file join $root build schematics]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdk_root ihp-sg13g2 libs.tech xschem xschemrc]
set env(PDK) ihp-sg13g2

# Read a netlist into a dictionary of ports, pin directions and devices
# A netlist that cannot be read raises an error with the reason.
proc read_netlist {path} {
    if {![file exists $path]} {
        error "no netlist at [file tail $path]"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuation lines
    regsub -all {\n\+} $text { } text

    set subckt ""
    set ports {}
    set directions {}
    set devices [dict create]
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> subckt rest]} {
            set ports $rest
            continue
        }
        if {[regexp {^\*\.PININFO\s+(.*)$} $line -> rest]} {
            set directions $rest
            continue
        }
        if {[string index $line 0] eq "*"} continue
        if {[string equal -nocase $line .ends]} {
            set ended 1
            continue
        }
        if {$subckt eq "" || $ended} {
            error "line outside the subcircuit: $line"
        }

        # Split nodes and model from the parameters
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set terminals {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                lappend parameters [string tolower $key] $value
            } elseif {[llength $parameters]} {
                error "$name: node after the parameters"
            } else {
                lappend terminals $word
            }
        }
        if {[llength $terminals] < 3} {
            error "$name: too few nodes"
        }
        if {[dict exists $devices $name]} {
            error "$name appears twice"
        }
        dict set devices $name [dict create \
            model [lindex $terminals end] \
            nodes [lrange $terminals 0 end-1] \
            parameters [lsort -stride 2 -index 0 $parameters]]
    }
    if {$subckt eq ""} {
        error "no .subckt line"
    }
    if {!$ended} {
        error "no .ends line"
    }
    dict create subckt $subckt ports $ports directions $directions devices $devices
}

# List every difference between a netlist and its reference
proc compare {path reference} {
    set want [read_netlist $reference]
    if {[catch {read_netlist $path} have]} {
        return [list $have]
    }
    set differences {}
    foreach key {subckt ports directions} {
        if {[dict get $have $key] ne [dict get $want $key]} {
            lappend differences "$key [dict get $have $key], expected [dict get $want $key]"
        }
    }
    set have_devices [dict get $have devices]
    set want_devices [dict get $want devices]
    foreach name [lsort [dict keys $want_devices]] {
        if {![dict exists $have_devices $name]} {
            lappend differences "$name missing"
            continue
        }
        foreach key {model nodes parameters} {
            set value [dict get $have_devices $name $key]
            set expected [dict get $want_devices $name $key]
            if {$value ne $expected} {
                lappend differences "$name $key $value, expected $expected"
            }
        }
    }
    foreach name [lsort [dict keys $have_devices]] {
        if {![dict exists $want_devices $name]} {
            lappend differences "$name not in the reference"
        }
    }

    # Keep the device order too, because the mismatch samples of a bench follow it
    if {![llength $differences] && [dict keys $have_devices] ne [dict keys $want_devices]} {
        lappend differences "devices in another order"
    }
    return $differences
}

# Netlist a cell with the command of the Makefile
proc netlist {cell} {
    global root output rcfile
    set target [file join $output $cell.spice]
    file delete $target
    cd [file join $root xschem]
    catch {exec xschem --rcfile $rcfile -n -s -q -x -o $output \
        --tcl {set undo_type memory; set top_is_subckt 1} $cell.sch >/dev/null 2>@1}
    return $target
}

# Read the pin names of a symbol in their order
proc symbol_pins {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pins {}
    foreach {all name} [regexp -all -inline {\nB 5 [^\{]*\{[^\}]*name=(\S+)} $text] {
        lappend pins $name
    }
    return $pins
}

file mkdir $output $env(HOME)/.xschem
set cells {}
foreach reference [lsort [glob -directory $references curb_*.spice]] {
    lappend cells [file rootname [file tail $reference]]
}

# Compare every cell with its reference
foreach cell $cells {
    puts $cell
    flush stdout
    set reference [file join $references $cell.spice]
    set differences [compare [netlist $cell] $reference]
    foreach difference [lrange $differences 0 9] {
        puts "    $difference"
    }
    check netlist [expr {![llength $differences]}] "[llength $differences] differences"

    set symbol [file join $root xschem $cell.sym]
    if {![file exists $symbol]} {
        check symbol 0 "missing"
        continue
    }
    set ports [dict get [read_netlist $reference] ports]
    set pins [symbol_pins $symbol]
    check symbol [expr {$pins eq $ports}] "pins $pins"
}

# Planted differences that the comparison must catch
puts "planted differences"
flush stdout
foreach {case reference} {
    swapped_node curb_cmp
    changed_width curb_cmp
    garbled curb_cmp
    missing curb_cmp
} {
    set differences [compare [file join $references $case.spice] [file join $references $reference.spice]]
    check $case [expr {[llength $differences] > 0}] [lindex $differences 0]
}

finish
