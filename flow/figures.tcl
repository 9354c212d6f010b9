# Flow report readers

# Read the worst setup and hold slack over the corners of a timing report
proc flow_worst_slack {path} {
    if {![file readable $path]} {
        error "no timing report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set corner ""
    set slacks [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {[dict exists $slacks $corner]} {
                error "corner $corner reported twice"
            }
            dict set slacks $corner [dict create]
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> delay value]} {
            error "unreadable line in the timing report: $line"
        }
        if {$corner eq ""} {
            error "slack ahead of any corner in the timing report"
        }
        if {![string is double -strict $value] || [string match -nocase *inf* $value]
                || [string match -nocase *nan* $value]} {
            error "slack of $corner is not a number: $value"
        }
        set check [expr {$delay eq "max" ? "setup" : "hold"}]
        if {[dict exists $slacks $corner $check]} {
            error "$check slack of $corner reported twice"
        }
        dict set slacks $corner $check $value
    }

    # Take the worst of each check over the corners
    if {[dict size $slacks] == 0} {
        error "no corner in the timing report"
    }
    set worst [dict create]
    dict for {corner checks} $slacks {
        foreach check {setup hold} {
            if {![dict exists $checks $check]} {
                error "no $check slack for corner $corner"
            }
            set value [dict get $checks $check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# Count the violations in the detailed router's report
proc flow_route_violations {path} {
    if {![file exists $path]} {
        error "no detailed routing report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Each violation is a type line followed by indented lines of sources and boxes
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count > 0 && [regexp {^\s} $line]} {
            continue
        } else {
            error "unreadable line in the routing report: $line"
        }
    }
    return $count
}
