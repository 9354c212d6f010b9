#!/usr/bin/env tclsh
# CURB output noise bench
# CPU: about 32 s a corner, one ngspice thread, 30 s of it the settling transient

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches load power.tcl]
source [file join $here spectrum.tcl]
source [file join $root benches files.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "noise: $name is not set, so this must run under signoff"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

# Put the corner's header and netlist in place of a deck's title
proc write_deck {name template} {
    global dir root env
    set body [string range $template [expr {[string first \n $template] + 1}] end]
    set body [string map [list \$ROOT $root] $body]
    write_file [file join $dir $name.sp] \
        "* CURB noise bench, $name\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
}

# Run one deck and return its figures
proc simulate {name} {
    global dir
    puts "noise: simulating $name"
    flush stdout
    set start [clock seconds]
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2.sp" > "$2.log" 2>&1} sh $dir $name} message]} {
        fail "ngspice failed on $name ($message), see $dir/$name.log"
    }
    puts "noise: $name took [expr {[clock seconds] - $start}] s"
    if {[catch {power::read_log [read_file [file join $dir $name.log]]} figures]} {
        fail "$name: $figures"
    }
    return $figures
}

# Settle the pump and read the held nodes
write_deck settle [read_file [file join $here settle.sp]]
set settled [simulate settle]
set nodes {p1 p2 gn1 gn2 gp1 gp2}
set names {vout_avg vout_before vin_avg}
foreach phase {a b} {
    foreach node $nodes {
        lappend names ${phase}_$node
    }
}
if {[catch {power::require $settled {*}$names} message]} {
    fail $message
}
set vout_avg [dict get $settled vout_avg]
set drift_mv [expr {1000 * abs($vout_avg - [dict get $settled vout_before])}]
if {$drift_mv > 2} {
    fail "VOUT moved [format %.2f $drift_mv] mV between the last two windows, so the pump has not settled"
}
puts [format "vout_avg = %.5g" $vout_avg]

# Hold each phase's capacitor-held nodes
# In phase a clkin1 is high, so half 1 transfers and half 2 pre-charges, and phase b is the
# mirror. The transferring top plate feeds VPUMP through its Mp, and that Mp's gate is held low
# on Csp. The pre-charging half's Mn gate is held boosted on Csn. The other three nodes are set
# by a conducting switch (the pre-charging top plate through Mn, the transferring Msn's and the
# pre-charging Msp's gates), so they are left to the operating point.
set phases {
    a {clk1 {{vdd}} clk2 0 transfer 1 precharge 2}
    b {clk1 0 clk2 {{vdd}} transfer 2 precharge 1}
}
set paths {
    p1 xdut.xpump.p1 p2 xdut.xpump.p2
    gn1 xdut.xpump.xcore.gn1 gn2 xdut.xpump.xcore.gn2
    gp1 xdut.xpump.xcore.gp1 gp2 xdut.xpump.xcore.gp2
}
set template [read_file [file join $here phase.sp]]
set iload 50e-6
foreach {phase setting} $phases {
    dict with setting {}
    set held [list p$transfer gp$transfer gn$precharge]
    set holds ""
    set prints ""
    foreach node $held {
        set level [dict get $settled ${phase}_$node]
        append holds "vhold_$node hold_$node 0 dc $level\n"
        append holds "lhold_$node hold_$node [dict get $paths $node] 1e9\n"
        append prints "let supplied = -i(vhold_$node)\necho \"${phase}_hold_${node}_a = \$&supplied\"\n"
    }
    write_deck noise_$phase [string map [list @phase@ $phase @clk1@ $clk1 @clk2@ $clk2 \
        @holds@ $holds @hold_prints@ $prints] $template]
    set figures [simulate noise_$phase]
    if {[catch {power::require $figures ${phase}_vout_op ${phase}_ngspice_rms_v \
            {*}[lmap node $held {string cat ${phase}_hold_${node}_a}]} message]} {
        fail $message
    }

    # Check that the holds carry only what the running pump supplies
    # The transferring plate feeds the load and the divider, a few microamperes above the load.
    # The gates' holds stand for charge on Csp and Csn, which supplies no DC. Their keepers leak
    # up to about 1 uA at fast, and 2 uA moves even Csn (about 0.5 pF) by only 40 mV in a phase.
    set output_ua [expr {1e6 * [dict get $figures ${phase}_hold_p${transfer}_a]}]
    set gate_ua 0.0
    foreach node [list gp$transfer gn$precharge] {
        set current [expr {1e6 * abs([dict get $figures ${phase}_hold_${node}_a])}]
        set gate_ua [expr {max($gate_ua, $current)}]
    }
    set offset_mv [expr {1000 * ([dict get $figures ${phase}_vout_op] - $vout_avg)}]
    puts [format "%s_output_hold_ua = %.4g" $phase $output_ua]
    puts [format "%s_gate_hold_ua = %.4g" $phase $gate_ua]
    puts [format "%s_vout_offset_mv = %.3g" $phase $offset_mv]
    if {$output_ua < 1e6 * $iload || $output_ua > 1.1e6 * $iload} {
        fail "phase $phase: the transferring plate's hold carries $output_ua uA, not the load and divider"
    }
    if {$gate_ua > 2} {
        fail "phase $phase: a gate's hold carries $gate_ua uA, more than its capacitor's charge can supply"
    }
    if {abs($offset_mv) > 5} {
        fail "phase $phase: VOUT sits $offset_mv mV from the running pump's average"
    }

    # Read the spectrum and take the figures
    if {[catch {
        set table [spectrum::read_table [read_file [file join $dir spectrum_$phase.txt]]]
        set injected [spectrum::current $table]
        dict set density_1mhz $phase [spectrum::density $table 1e6]
        dict set density_10mhz $phase [spectrum::density $table 1e7]
        dict set density_100mhz $phase [spectrum::density $table 1e8]
        dict set rms $phase [spectrum::rms $table 1e3 1e9]
        dict set rms_high $phase [spectrum::rms $table 1e6 1e9]
        dict set inject_10mhz $phase [spectrum::density $injected 1e7]
        dict set inject_100mhz $phase [spectrum::density $injected 1e8]
        dict set inject_rms $phase [spectrum::rms $injected 1e3 1e9]
    } message]} {
        fail "phase $phase: $message"
    }

    # The integral must agree with ngspice's own
    set own [dict get $rms $phase]
    set theirs [dict get $figures ${phase}_ngspice_rms_v]
    puts [format "noise: phase %s integrates to %.4g uV rms, and ngspice to %.4g uV rms" $phase \
        [expr {$own * 1e6}] [expr {$theirs * 1e6}]]
    if {abs($own - $theirs) > 0.02 * $theirs} {
        fail "phase $phase: the integral $own V differs from ngspice's $theirs V"
    }
}

# Print the worst phase of each figure
# The injected current is per picofarad of photodiode capacitance.
foreach {name figures scale format} {
    vout_nv_1mhz density_1mhz 1e9 %.4g
    vout_nv_10mhz density_10mhz 1e9 %.4g
    vout_nv_100mhz density_100mhz 1e9 %.4g
    vout_uv_rms rms 1e6 %.4g
    vout_uv_rms_above_1mhz rms_high 1e6 %.4g
    inject_fa_10mhz inject_10mhz 1e3 %.4g
    inject_fa_100mhz inject_100mhz 1e3 %.4g
    inject_na_rms inject_rms 1e-3 %.4g
} {
    lassign [spectrum::worst [set $figures]] phase value
    puts "noise: $name is worst in phase $phase"
    puts [format "$name = $format" [expr {$value * $scale}]]
}
