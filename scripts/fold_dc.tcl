#!/usr/bin/env tclsh
# ============================================================================
# fold_dc.tcl   crossings and slopes of the folder DC sweep
# ============================================================================
# usage: tclsh scripts/fold_dc.tcl FILE   (FILE from benches/fold_dc.sp)

source [file join [file dirname [info script]] measure.tcl]

namespace eval fold_dc {}

# crossings of the eight fine signals, each matched to the nearest crossing
# of the right direction within 2 LSB of x = j + 1 + 8i; the errors are taken
# against the least-squares line through the matched crossings, so that the
# ladder's span does not count
proc fold_dc::analyse {columns} {
    set xs [lindex $columns 0]
    set ideal {}
    set placed {}
    set slopes {}
    set signals {}
    set missing 0
    for {set j 0} {$j < 8} {incr j} {
        set ys [lindex $columns [expr {$j + 1}]]
        set hits [measure::crossings $xs $ys]
        for {set x [expr {$j + 1}]} {$x < 64} {incr x 8} {
            set want [expr {(($x - $j - 1) / 8) % 2 == 0 ? 1 : -1}]
            set best ""
            foreach hit $hits {
                lassign $hit at direction
                if {$direction != $want || abs($at - $x) > 2.0} continue
                if {$best eq "" || abs($at - $x) < abs($best - $x)} { set best $at }
            }
            if {$best eq ""} {
                incr missing
                continue
            }
            lappend ideal $x
            lappend placed $best
            set left [measure::at $xs $ys [expr {$best - 0.25}]]
            set right [measure::at $xs $ys [expr {$best + 0.25}]]
            lappend slopes [expr {abs($right - $left) / 0.5}]
            lappend signals [list $j [expr {($right - $left) / 0.5}]]
        }
    }
    set errors [measure::line_residuals $ideal $placed]
    if {$missing} { lappend errors 99.0 }
    return [list [llength $placed] $errors $slopes $ideal $placed $signals]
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
