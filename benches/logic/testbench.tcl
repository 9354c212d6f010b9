# CURB Icarus testbench runner

# Find the kit's cell models, which the logic's clock gate needs
# They are read as libraries, so only the cells that the logic instantiates are elaborated.
proc kit_cell_libraries {} {
    global env
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set arguments {}
    foreach file {sg13g2_stdcell.v sg13g2_udp.v} {
        set path [file join $folder $file]
        if {![file readable $path]} {
            error "the kit's cell model $path is missing"
        }
        lappend arguments -l $path
    }
    return $arguments
}

# Build a testbench in a folder, run it and return the last line that matches its summary
# The simulator's own $finish note is left out of the progress that passes through.
proc run_testbench {work name sources pattern} {
    set image [file join $work $name.vvp]
    puts "building $image"
    flush stdout
    set libraries [kit_cell_libraries]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$libraries {*}$sources 2>@1} message]} {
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
