#!/usr/bin/env tclsh
# CURB schematic generator

set here [file dirname [file normalize [info script]]]
set xschem_dir [file dirname $here]
set all_cells {flycap divider}

# Build one cell in its own interpreter so descriptions cannot leak variables
proc generate {cell} {
    global here xschem_dir
    set description [file join $here curb_$cell.tcl]
    set target [file join $xschem_dir curb_$cell.sch]
    if {![file exists $description]} {
        error "no description for $cell ($description)"
    }

    set sheet [interp create]
    try {
        $sheet eval [list source [file join $here schematic.tcl]]
        $sheet eval {namespace import schematic::*}
        $sheet eval [list schematic::begin xschem/gen/curb_$cell.tcl]
        $sheet eval [list source $description]
        set text [$sheet eval schematic::text]
    } finally {
        interp delete $sheet
    }

    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote xschem/curb_$cell.sch"
}

# Accept cmp or curb_cmp on the command line
set cells {}
foreach name $argv {
    lappend cells [regsub {^curb_} [file rootname [file tail $name]] {}]
}
if {![llength $cells]} {
    set cells $all_cells
}

foreach cell $cells {
    if {[catch {generate $cell} message]} {
        puts stderr "curb_$cell: $message"
        exit 1
    }
}
puts "schematics written: [llength $cells]"
