#!/usr/bin/env tclsh
# ============================================================================
# run.tcl   runs every test file and sums the counts
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set files [lsort [glob -directory [file join $root tests] */test_*.tcl]]
set passed 0
set failed 0

foreach file $files {
    set name [file join {*}[lrange [file split $file] end-1 end]]
    set status [catch {exec tclsh $file 2>@1} output]
    set counted 0
    if {[regexp -line {^(\d+) passed, (\d+) failed} $output -> p f]} {
        set counted 1
    } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p skipped f]} {
        set counted 1
    }
    if {!$counted} {
        puts "$name: no count in its output"
        puts $output
        incr failed
        continue
    }
    if {$status && $f == 0} {
        puts "$name: exited with an error"
        puts $output
        incr failed
        continue
    }
    incr passed $p
    incr failed $f
    puts [format "%-32s %4d passed %4d failed" $name $p $f]
    if {$f} { puts $output }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
