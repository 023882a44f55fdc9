#!/usr/bin/env tclsh
# ============================================================================
# wake.tcl   enable to the end of the last unsettled conversion
# ============================================================================
# usage: tclsh scripts/wake.tcl FILE PERIOD WINDOW EN_RISE...
#   FILE     wrdata of D0..D5
#   WINDOW   length of each wake window after its EN rise (s)
# Codes are read at every CLK rise (n PERIOD), half a period after DOUT moves.

source [file join [file dirname [info script]] measure.tcl]

namespace eval wake {}

# time from EN to the DOUT update that ends the last code outside +-1 LSB of
# the settled code, the median of the window's last ten reads
proc wake::settle {times bits period enable window} {
    set first [expr {int(floor($enable / $period))}]
    set last [expr {int(floor(($enable + $window) / $period))}]
    if {$last - $first < 12} {
        error "a wake window of [expr {$last - $first}] periods is too short"
    }
    set reads {}
    for {set n $first} {$n <= $last} {incr n} {
        set t [expr {$n * $period}]
        set levels {}
        foreach column $bits { lappend levels [measure::at $times $column $t] }
        lappend reads [list $t [measure::code $levels [wake::threshold $bits]]]
    }
    set tail [lsort -integer [lmap r [lrange $reads end-9 end] {lindex $r 1}]]
    set settled [lindex $tail 5]
    set bad {}
    foreach r $reads {
        lassign $r t c
        if {abs($c - $settled) > 1} { set bad $t }
    }
    if {$bad eq ""} {
        error "no unsettled code in the window at [format %.4g $enable] s: the held code matches"
    }
    # a window that never settles reports its own length, which is past
    # any limit that the window was made for
    if {$bad >= [lindex $reads end-9 0]} {
        puts "# the window at [format %.4g $enable] s never settles"
        return $window
    }
    return [expr {$bad + $period / 2.0 - $enable}]
}

proc wake::threshold {bits} {
    set high 0.0
    foreach column $bits { foreach v $column { if {$v > $high} { set high $v } } }
    if {$high < 0.5} { error "no output bit ever rises above 0.5 V" }
    return [expr {$high / 2.0}]
}

proc wake::main {path period window enables} {
    set columns [measure::read_wrdata $path 6]
    set times [lindex $columns 0]
    set bits [lrange $columns 1 end]
    set worst 0.0
    set i 0
    foreach enable $enables {
        incr i
        set t [settle $times $bits $period $enable $window]
        measure::print settle${i}_ns [expr {$t * 1e9}]
        if {$t > $worst} { set worst $t }
    }
    measure::print settle_ns [expr {$worst * 1e9}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh wake.tcl FILE PERIOD WINDOW EN_RISE..."
        exit 2
    }
    set enables [lrange $argv 3 end]
    if {[catch {wake::main [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] $enables} message]} {
        puts stderr "wake: $message"
        exit 1
    }
}
