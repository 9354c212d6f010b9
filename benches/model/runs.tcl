# CURB model bench, simulation helpers

# Settled runs must agree with the five cycles before within this
set settle_tolerance 0.5e-3

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set, so this must run under signoff"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2}]
set clock_ok ""

# Transient step, which a run may set for a side-by-side comparison
set tran_step 200p
if {[info exists env(SIGNOFF_TRAN_STEP)]} {
    set tran_step $env(SIGNOFF_TRAN_STEP)
}

proc say {text} {
    puts $text
    flush stdout
}

proc report {name value format} {
    say "$name = [format $format $value]"
}

# Write a deck from its template, run it and collect its figures
proc simulate {name template substitutions} {
    global dir here root env tran_step

    set handle [open [file join $here $template]]
    set text [read $handle]
    close $handle
    set map [list @header@ $env(SIGNOFF_HEADER) @netlist@ $env(SIGNOFF_NETLIST) @root@ $root \
        @step@ $tran_step]
    set text [string map [concat $map $substitutions] $text]
    if {[regexp {@\w+@} $text unset]} {
        error "deck $name leaves $unset unset"
    }
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle

    say "model: simulating $name"
    set start [clock seconds]
    set log [file join $dir $name.log]
    set status [catch {exec sh -c "cd '$dir' && ngspice -b '$deck'" > $log 2>@1}]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $name, see $log"
    }
    if {[string first "Transient op started" $output] >= 0} {
        error "the operating point of $name converged only through the transient fallback, see $log"
    }
    say "model: $name took [expr {[clock seconds] - $start}] s"

    # Keep the clock-loss detector's lowest output over the decks that hold it
    global clock_ok
    if {[regexp -line {^clock_ok_v\s*=\s*(\S+)} $output -> level]} {
        fit::require clock_ok_v $level
        set clock_ok [expr {$clock_ok eq "" ? $level : min($clock_ok, $level)}]
    }
    return [fit::read_figures $output]
}

# Run a settled load and check that it has settled
proc settled_run {name load} {
    global vdd settle_tolerance

    # Start near the typical line of about 2 VIN less 1 kohm times the load
    set vout_start [expr {1.99 * $vdd - 1000 * $load}]
    set figures [simulate $name steady.sp [list @load@ $load \
        @vout_start@ $vout_start @vpump_start@ [expr {$vout_start + 0.02 * $vdd}]]]

    set vout [fit::figure $figures vout_avg]
    set before [fit::figure $figures vout_before]
    if {abs($vout - $before) > $settle_tolerance} {
        error "$name has not settled ([format %.5f $before] V, then [format %.5f $vout] V)"
    }
    return [list $vout [fit::figure $figures vout_pp]]
}
