#!/usr/bin/env tclsh
# ============================================================================
# runtimes.tcl   minutes of each bench run of a signoff run
# ============================================================================
# usage: tclsh scripts/runtimes.tcl SPEC   (SPEC: build/signoff/NAME/spec)
# A run's time is the span from the first to the last file written in its
# folder, each run being one ngspice thread. Prints one markdown row a bench.

proc span {dir} {
    set times {}
    foreach path [glob -nocomplain -directory $dir -type f *] {
        lappend times [file mtime $path]
    }
    if {[llength $times] < 2} { error "$dir: fewer than two files" }
    set times [lsort -integer $times]
    return [expr {([lindex $times end] - [lindex $times 0]) / 60.0}]
}

proc main {spec} {
    if {![file isdirectory $spec]} { error "$spec: no such folder" }
    puts "| Bench | Runs | Minutes a run |"
    puts "|---|---|---|"
    foreach bench [lsort [glob -nocomplain -directory $spec -type d -tails *]] {
        set minutes {}
        foreach run [glob -nocomplain -directory [file join $spec $bench] -type d *] {
            lappend minutes [span $run]
        }
        if {![llength $minutes]} continue
        set minutes [lsort -real $minutes]
        set low [format %.1f [lindex $minutes 0]]
        set high [format %.1f [lindex $minutes end]]
        set range [expr {$low eq $high ? $low : "$low to $high"}]
        puts "| $bench | [llength $minutes] | $range |"
    }
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/runtimes.tcl SPEC"
    exit 2
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "runtimes: $message"
    exit 1
}
