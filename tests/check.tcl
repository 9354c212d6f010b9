# CURB test report

set passed 0
set failed 0

# Count and print one check
proc check {name ok {text ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "  ok      $name $text"
    } else {
        incr failed
        puts "  FAILED  $name $text"
    }
    flush stdout
}

# Print the summary line and exit with the verdict
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed != 0}]
}
