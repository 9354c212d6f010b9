# CURB Icarus testbench runner

# Build a testbench in a folder, run it and return the last line that matches its summary
# The simulator's own $finish note is left out of the progress that passes through.
proc run_testbench {work name sources pattern} {
    set image [file join $work $name.vvp]
    puts "building $image"
    flush stdout
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
        puts $message
        error "$name did not build"
    }
    set summary ""
    set pipe [open "|vvp -n $image 2>@1" r]
    while {[gets $pipe line] >= 0} {
        if {[string match {*$finish called*} $line]} continue
        puts $line
        flush stdout
        if {[regexp $pattern $line]} {
            set summary $line
        }
    }
    if {[catch {close $pipe}] || $summary eq ""} {
        error "$name ended without a summary"
    }
    return $summary
}
