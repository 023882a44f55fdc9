#!/usr/bin/env tclsh
# ============================================================================
# fold_dc.tcl   crossings and slopes of the folder DC sweep
# ============================================================================
# usage: tclsh scripts/fold_dc.tcl FILE   (FILE from benches/fold_dc.sp)

source [file join [file dirname [info script]] measure.tcl]

namespace eval fold_dc {}

# crossings of the eight fine signals inside the range, matched to x = j + 1 + 8i
proc fold_dc::analyse {columns} {
    set xs [lindex $columns 0]
    set errors {}
    set slopes {}
    set found 0
    for {set j 0} {$j < 8} {incr j} {
        set ys [lindex $columns [expr {$j + 1}]]
        set inside {}
        foreach hit [measure::crossings $xs $ys] {
            lassign $hit at direction
            if {$at > 0.5 && $at < 63.5} { lappend inside $hit }
        }
        set expected {}
        for {set x [expr {$j + 1}]} {$x < 64} {incr x 8} { lappend expected $x }
        if {[llength $inside] != [llength $expected]} {
            lappend errors 99.0
        }
        foreach hit $inside ideal $expected {
            if {$hit eq "" || $ideal eq ""} continue
            lassign $hit at direction
            set want [expr {(($ideal - $j - 1) / 8) % 2 == 0 ? 1 : -1}]
            if {$direction != $want} {
                lappend errors 99.0
                continue
            }
            lappend errors [expr {$at - $ideal}]
            set left [measure::at $xs $ys [expr {$at - 0.25}]]
            set right [measure::at $xs $ys [expr {$at + 0.25}]]
            lappend slopes [expr {abs($right - $left) / 0.5}]
            incr found
        }
    }
    return [list $found $errors $slopes]
}

proc fold_dc::main {path} {
    lassign [analyse [measure::read_wrdata $path 8]] found errors slopes
    measure::print crossings $found
    measure::print worst_error_lsb [expr {abs([lindex [measure::worst $errors] 0])}]
    set low [lindex [lsort -real $slopes] 0]
    measure::print min_slope_mv [expr {1000.0 * $low}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh fold_dc.tcl FILE"
        exit 2
    }
    if {[catch {fold_dc::main [lindex $argv 0]} message]} {
        puts stderr "fold_dc: $message"
        exit 1
    }
}
