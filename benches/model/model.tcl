#!/usr/bin/env tclsh
# CURB model bench

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here fit.tcl]
source [file join $here runs.tcl]

# Loads of the fit and of the comparison
set fit_load 100e-6
set check_load 50e-6

# The start-up is fitted through the PGOOD trip and this fraction of the step, so
# that the model's PGOOD rises when the transistors' does.
set high 0.9

proc run {} {
    global dir here root corner vdd half fit_load check_load high clock_ok

    set parameters [dict create vin_fit $vdd]

    # PGOOD trips
    simulate trip trip.sp [list @sweep_low@ $vdd @sweep_high@ [expr {2 * $vdd}]]
    set parameters [dict merge $parameters \
        [fit::trips [file join $dir trip_rise.txt] [file join $dir trip_fall.txt] $vdd]]
    report trip_v [dict get $parameters trip] %.4f
    report trip_fall_v [dict get $parameters trip_fall] %.4f
    report hysteresis_mv [expr {[dict get $parameters hysteresis] * 1e3}] %.2f

    # Output and ripple lines from no load and the fit load
    lassign [settled_run open 0] vout_open ripple_open
    lassign [settled_run loaded $fit_load] vout_loaded ripple_loaded
    set parameters [dict merge $parameters \
        [fit::output 0 $vout_open $fit_load $vout_loaded] \
        [fit::ripple 0 $ripple_open $fit_load $ripple_loaded]]
    report vout_open_v [dict get $parameters vout_open] %.5f
    report open_ratio [expr {[dict get $parameters vout_open] / $vdd}] %.4f
    report rout_ohm [dict get $parameters rout] %.1f
    report ripple_open_mv [expr {[dict get $parameters ripple_open] * 1e3}] %.3f
    report ripple_slope_uv_per_ua [dict get $parameters ripple_slope] %.3f

    # Start-up delay and time constant, and the rising comparator delay
    set vout_final [expr {[dict get $parameters vout_open] - [dict get $parameters rout] * $check_load}]
    set step [expr {$vout_final - $vdd}]
    set low [expr {([dict get $parameters trip] - $vdd) / $step}]
    set figures [simulate startup startup.sp [list @half@ $half \
        @trip@ [dict get $parameters trip] @level_high@ [expr {$vdd + $high * $step}]]]
    set parameters [dict merge $parameters \
        [fit::start [fit::figure $figures t_enable] [fit::figure $figures t_trip] \
            [fit::figure $figures t_high] $low $high] \
        [fit::delay [fit::figure $figures t_trip] [fit::figure $figures t_pgood]]]
    report start_delay_us [expr {[dict get $parameters start_delay] * 1e6}] %.4f
    report tau_start_us [expr {[dict get $parameters tau_start] * 1e6}] %.4f
    report cmp_delay_ns [expr {[dict get $parameters cmp_delay] * 1e9}] %.1f
    set pgood_transistors [expr {[fit::figure $figures t_pgood] - [fit::figure $figures t_enable]}]

    # Pull time constant
    # The falling comparator delay is only reported, because the model has one delay for both edges.
    set figures [simulate pull pull.sp [list @half@ $half @vin@ $vdd \
        @trip_fall@ [dict get $parameters trip_fall]]]
    set parameters [dict merge $parameters \
        [fit::pull [fit::figure $figures t_pull] [fit::figure $figures t_fallen]]]
    set fall [fit::delay [fit::figure $figures t_trip] [fit::figure $figures t_pgood]]
    report tau_pull_ns [expr {[dict get $parameters tau_pull] * 1e9}] %.1f
    report cmp_fall_delay_ns [expr {[dict get $fall cmp_delay] * 1e9}] %.1f

    # Model at the comparison load
    set include [file join $dir curb_model_params.svh]
    set handle [open $include w]
    puts -nonewline $handle [fit::parameter_file $parameters $corner]
    close $handle
    say "model: parameters written to $include"
    set image [file join $dir curb_model_tb.vvp]
    exec iverilog -g2012 -I $dir -o $image [file join $root rtl curb_model.sv] \
        [file join $here curb_model_tb.sv] 2>@1
    set output [exec vvp -n $image +vin=$vdd +iload=$check_load 2>@1]
    set handle [open [file join $dir model.log] w]
    puts $handle $output
    close $handle
    set figures [fit::read_figures $output]
    set vout_model [fit::figure $figures model_vout]
    report vout_model_v $vout_model %.5f

    # PGOOD from the enable, in both
    report pgood_transistors_us [expr {$pgood_transistors * 1e6}] %.3f
    if {[dict exists $figures model_pgood_ns]} {
        report pgood_model_us [expr {[fit::figure $figures model_pgood_ns] * 1e-3}] %.3f
    } else {
        say "model: PGOOD of the model never rose"
    }

    # Transistors at the comparison load
    lassign [settled_run check $check_load] vout_transistors
    report vout_transistors_v $vout_transistors %.5f
    report vout_error_mv [fit::error_mv $vout_model $vout_transistors] %.2f
    if {$clock_ok eq ""} {
        error "no deck printed the clock-loss detector's output"
    }
    report clock_ok_v $clock_ok %.3f
}

if {[catch run message]} {
    say "model: FAILED, $message"
    exit 1
}
