#!/usr/bin/env tclsh
# ============================================================================
# maxdelay.tcl   periods in which the maximum delay started tracking
# ============================================================================
# usage: tclsh scripts/maxdelay.tcl FILE PERIOD DELAY FIRST COUNT
#   FILE    wrdata of the decided latch DL and the delay output DLYB
#   DELAY   time of the first CLK rise (s); FIRST the first period counted

source [file join [file dirname [info script]] measure.tcl]

namespace eval maxdelay {}

# first crossing of level in the given direction inside [from, to], or ""
proc maxdelay::crossing {times values level direction from to} {
    set last ""
    foreach t $times v $values {
        if {$t < $from} continue
        if {$t > $to} break
        if {$last ne "" && ($direction > 0 ? ($last < $level && $v >= $level) : ($last > $level && $v <= $level))} {
            return $t
        }
        set last $v
    }
    return ""
}

# a period counts when DLYB falls before DL rises, or DL never rises
proc maxdelay::count {columns period delay first count} {
    lassign $columns times latch timer
    set high 0.0
    foreach v $latch { if {$v > $high} { set high $v } }
    if {$high < 0.5} { error "the decided latch never rises above 0.5 V" }
    set level [expr {$high / 2}]
    set ended 0
    for {set n $first} {$n < $first + $count} {incr n} {
        set rise [expr {$delay + $n * $period}]
        set fall [expr {$rise + $period / 2}]
        if {$fall > [lindex $times end]} { error "period $n lies beyond the data" }
        set set_at [crossing $times $latch $level 1 $rise $fall]
        set timeout [crossing $times $timer $level -1 $rise $fall]
        if {$timeout eq ""} { error "no maximum-delay edge in period $n" }
        if {$set_at eq "" || $timeout < $set_at} { incr ended }
    }
    return $ended
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh maxdelay.tcl FILE PERIOD DELAY FIRST COUNT"
        exit 2
    }
    lassign $argv path period delay first count
    if {[catch {
        measure::print maxdelay_periods [maxdelay::count [measure::read_wrdata $path 2] $period $delay $first $count]
    } message]} {
        puts stderr "maxdelay: $message"
        exit 1
    }
}
