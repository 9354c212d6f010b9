#!/usr/bin/env tclsh
# CURB load bench

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here power.tcl]
source [file join $root benches files.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "load: $name is not set, so this must run under signoff"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set gates [file join $root build flow curb_test_gates.spice]
foreach file [list $cells $gates] {
    if {![file readable $file]} {
        puts stderr "load: $file is missing (make gates builds the logic's netlist)"
        exit 1
    }
}

# Put a parameter that the run sets (SIGNOFF_ILOAD for iload) in place of the deck's default
proc set_parameters {text} {
    global env
    foreach line [regexp -all -inline -line {^\.param .*$} $text] {
        foreach {match name} [regexp -all -inline {(\w+)=\S+} $line] {
            set variable SIGNOFF_[string toupper $name]
            if {[info exists env($variable)]} {
                set text [regsub "\\m$name=\\S+" $text "$name=$env($variable)"]
                puts "load: $name = $env($variable)"
            }
        }
    }
    return $text
}

# Write the analog deck
# The deck's title gives way to the corner's header and netlist.
set deck [read_file [file join $root benches load.sp]]
set body [set_parameters [string range $deck [expr {[string first \n $deck] + 1}] end]]
set body [string map [list \$ROOT $root] $body]
write_file [file join $dir analog.sp] \
    "* CURB load bench, analog part\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"

# Write the logic deck, with its flops set to RUN
if {[catch {power::state_ic [read_file $gates] xlogic.xtest $power::run_state "{vdd}"} state]} {
    puts stderr "load: $state"
    exit 1
}
set deck [read_file [file join $here logic.sp]]
set deck [set_parameters [string map [list @header@ $env(SIGNOFF_HEADER) @cells@ $cells \
    @root@ $root @state@ $state] $deck]]
write_file [file join $dir logic.sp] $deck

# Run both decks at once, one thread each
puts "load: simulating the analog part and the logic"
flush stdout
set start [clock seconds]
exec sh -c {
    cd "$1"
    (ngspice -b analog.sp > analog.log 2>&1; echo $? > analog.status) &
    (ngspice -b logic.sp > logic.log 2>&1; echo $? > logic.status) &
    wait
} sh $dir
puts "load: both took [expr {[clock seconds] - $start}] s"

# Collect the figures, and fail on any gap
set status 0
foreach part {analog logic} {
    set code [string trim [read_file [file join $dir $part.status]]]
    if {$code ne "0"} {
        puts stderr "load: ngspice exited $code on the $part deck, see $dir/$part.log"
        set status 1
        continue
    }
    if {[catch {power::read_log [read_file [file join $dir $part.log]]} figures]} {
        puts stderr "load: $part deck: $figures"
        set status 1
        continue
    }
    set found($part) $figures
}
if {$status} {
    exit 1
}
if {[catch {
    power::require $found(analog) vout_avg load_ua pump_mw
    power::require $found(logic) logic_supply_w logic_clock_w
    power::check_run_state $found(logic)
} message]} {
    puts stderr "load: $message"
    exit 1
}
puts "load: the logic held RUN with its sequencer's clock gated"

# Print the analog figures, then the input power with the logic's share
dict for {name value} $found(analog) {
    puts "$name = $value"
}
set logic_w [expr {[dict get $found(logic) logic_supply_w] + [dict get $found(logic) logic_clock_w]}]
set pin_mw [power::total_mw [dict get $found(analog) pump_mw] \
    [dict get $found(logic) logic_supply_w] [dict get $found(logic) logic_clock_w]]
puts [format "logic_uw = %.4g" [expr {$logic_w * 1e6}]]
puts [format "pin_mw = %.5g" $pin_mw]
puts [format "efficiency = %.4g" \
    [power::efficiency [dict get $found(analog) vout_avg] [dict get $found(analog) load_ua] $pin_mw]]
