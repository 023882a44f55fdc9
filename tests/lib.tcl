# ============================================================================
# lib.tcl   counting checks for the measurement tests
# ============================================================================

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc fails {name script} {
    global passed failed
    if {[catch {uplevel 1 $script}]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name (no error)"
    }
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
