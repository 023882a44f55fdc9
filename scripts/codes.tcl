#!/usr/bin/env tclsh
# ============================================================================
# codes.tcl   output codes of a clocked run, missing codes and steps
# ============================================================================
# usage: tclsh scripts/codes.tcl FILE PERIOD FIRST COUNT [PREFIX]
#   FILE    wrdata of D0..D5 (D5 the sign bit)
#   FIRST   time at which the first conversion's code is read (s)

source [file join [file dirname [info script]] measure.tcl]

namespace eval codes {}

# offset codes 0..63 read at FIRST + n PERIOD
proc codes::read {path period first count} {
    set columns [measure::read_wrdata $path 6]
    set times [lindex $columns 0]
    set high 0.0
    foreach column [lrange $columns 1 end] {
        foreach v $column { if {$v > $high} { set high $v } }
    }
    if {$high < 0.5} {
        error "no output bit ever rises above 0.5 V"
    }
    set threshold [expr {$high / 2.0}]
    set out {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$first + $n * $period}]
        set levels {}
        foreach column [lrange $columns 1 end] {
            lappend levels [measure::at $times $column $t]
        }
        lappend out [measure::code $levels $threshold]
    }
    return $out
}

proc codes::main {path period first count prefix} {
    set list [read $path $period $first $count]
    measure::print ${prefix}missing_codes [llength [measure::missing $list 63]]
    measure::print ${prefix}bad_steps [measure::bad_steps $list]
    puts "# codes: $list"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr "usage: tclsh codes.tcl FILE PERIOD FIRST COUNT \[PREFIX\]"
        exit 2
    }
    lassign $argv path period first count prefix
    if {[catch {codes::main $path $period $first $count $prefix} message]} {
        puts stderr "codes: $message"
        exit 1
    }
}
