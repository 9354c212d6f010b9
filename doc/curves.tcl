#!/usr/bin/env tclsh
# CURB datasheet curves
# Needs signoff, ngspice and gnuplot with its pngcairo terminal (Debian's gnuplot-nox).

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config signoff/curb.toml
set out build/curves
set corners {tt slow fast}
set loads {0 10u 25u 50u 75u 100u}
set jobs 3

if {[catch {exec gnuplot -e {set terminal pngcairo}} message]} {
    puts stderr "curves: gnuplot with its pngcairo terminal is needed: $message"
    exit 1
}

# Read the figures that a run printed
# A figure that is missing or not a number stops the script, so no curve is drawn from a gap.
proc read_figures {log names} {
    if {![file readable $log]} {
        error "no log at $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "$log has no number for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc run {args} {
    puts "running: [join $args]"
    flush stdout
    exec {*}$args 2>@1
}

# Sweep the load bench, then run the start-up and the PGOOD samples
# With the argument "plot", only the curves are drawn again from the last runs.
if {$argv ne "plot"} {
    file delete -force $out
    file mkdir $out
    run signoff sim $config load --corner [join $corners ,] --samples 0 --at iload=[join $loads ,] \
        -j $jobs --out $out/load > $out/load.log
    run signoff sim $config startup --corner tt --samples 0 --out $out/startup > $out/startup.log
    run signoff sim $config pgood --corner [join $corners ,] --samples 40 -j $jobs \
        --out $out/pgood > $out/pgood.log

    # Write the start-up waveform
    # The start-up deck writes no waveform, so its deck is run again with one wrdata line added.
    set folder $out/startup/spec/startup/tt
    set handle [open $folder/run.sp r]
    set deck [read $handle]
    close $handle
    if {![regsub -line {^(tran 20p .*)$} $deck "\\1\nwrdata startup_wave.txt v(vout) v(vin) v(pump_en) v(pgood)" deck]} {
        error "the start-up deck has no tran line"
    }
    regsub {\.save v\(vin\) v\(vout\) v\(pump_en\)} $deck {.save v(vin) v(vout) v(pump_en) v(pgood)} deck
    set handle [open $folder/wave.sp w]
    puts -nonewline $handle $deck
    close $handle
    file copy -force $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    puts "start-up waveform at tt"
    exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b wave.sp > wave.log 2>&1"
}

# Gather the load sweep
set names {load_ua vout_avg ratio ripple_mv pin_mw efficiency}
foreach corner $corners {
    set rows {}
    foreach log [glob $out/load/spec/load/${corner}_iload_*/command.log] {
        set figures [read_figures $log $names]
        lappend rows [lmap name $names {dict get $figures $name}]
    }
    if {[llength $rows] != [llength $loads]} {
        error "load sweep at $corner has [llength $rows] runs, not [llength $loads]"
    }
    set handle [open $out/load_$corner.dat w]
    foreach row [lsort -real -index 0 $rows] {
        puts $handle [join $row]
    }
    close $handle
}

# Gather the PGOOD samples
set handle [open $out/pgood.dat w]
set index 0
foreach corner $corners {
    incr index
    set sample 0
    foreach log [lsort [glob $out/pgood/spec/pgood/${corner}_sample_*/post.log]] {
        set trip [dict get [read_figures $log trip_v] trip_v]
        puts $handle [format "%g %s" [expr {$index + 0.3 * (($sample % 9) - 4) / 4.0}] $trip]
        incr sample
    }
    if {$sample != 40} {
        error "pgood at $corner has $sample samples, not 40"
    }
}
close $handle

# Draw the curves
set plot [open $out/curves.gp w]
puts $plot [string map [list @OUT@ $out] {
set terminal pngcairo size 640,420 font "sans,10" noenhanced
set grid
set key bottom left

set output "doc/curve_vout_load.png"
set multiplot layout 1,2
set xlabel "Load current (uA)"
set ylabel "VOUT (V)"
plot "@OUT@/load_tt.dat" using 1:2 with linespoints title "tt", \
     "@OUT@/load_slow.dat" using 1:2 with linespoints title "slow", \
     "@OUT@/load_fast.dat" using 1:2 with linespoints title "fast"
set ylabel "Efficiency (%)"
set key bottom right
plot "@OUT@/load_tt.dat" using 1:($6*100) with linespoints title "tt", \
     "@OUT@/load_slow.dat" using 1:($6*100) with linespoints title "slow", \
     "@OUT@/load_fast.dat" using 1:($6*100) with linespoints title "fast"
unset multiplot

set output "doc/curve_ripple_load.png"
set key top left
set ylabel "Filtered ripple, peak to peak (mV)"
plot "@OUT@/load_tt.dat" using 1:4 with linespoints title "tt", \
     "@OUT@/load_slow.dat" using 1:4 with linespoints title "slow", \
     "@OUT@/load_fast.dat" using 1:4 with linespoints title "fast"

set output "doc/curve_startup.png"
set key top left
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set yrange [-0.1:2.6]
plot "@OUT@/startup/spec/startup/tt/startup_wave.txt" using ($1*1e6):2 with lines linewidth 2 title "VOUT", \
     "" using ($1*1e6):6 with lines title "pump_en", \
     "" using ($1*1e6):8 with lines title "PGOOD"
set yrange [*:*]

set output "doc/curve_pgood_trip.png"
set key off
set xlabel "Corner"
set ylabel "PGOOD rising trip (V)"
set xtics ("tt" 1, "slow" 2, "fast" 3)
set xrange [0.4:3.6]
set yrange [1.82:1.98]
plot "@OUT@/pgood.dat" using 1:2 with points pointtype 7 pointsize 0.6, \
     1.825 with lines dashtype 2 linecolor "red", 1.975 with lines dashtype 2 linecolor "red"
}]
close $plot
run gnuplot $out/curves.gp
puts "curves written to doc/"
