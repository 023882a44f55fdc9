# ============================================================================
# test_zc.tcl   known-answer tests of the zero-crossing figure
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests lib.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts fold_dc.tcl]
source [file join $root scripts zc_analysis.tcl]

# ideal fine signals, 10 mV sine, crossings on x = j + 1 + 8i
proc sweep {{moved -1} {by 0.0}} {
    set columns [list {}]
    for {set j 0} {$j < 8} {incr j} { lappend columns {} }
    for {set k 0} {$k <= 288} {incr k} {
        set x [expr {-4 + 0.25 * $k}]
        lset columns 0 [concat [lindex $columns 0] $x]
        for {set j 0} {$j < 8} {incr j} {
            set shift [expr {$j == $moved ? $by : 0.0}]
            lset columns [expr {$j + 1}] [concat [lindex $columns [expr {$j + 1}]] \
                [expr {0.01 * sin(3.14159265358979 * ($x - $j - 1 - $shift) / 8)}]]
        }
    }
    return $columns
}

set zero {0 0 0 0 0 0 0 0}
lassign [zc::figure [sweep] $zero] rms worst
check "ideal crossings, no error" {$rms < 0.01}

# one comparator 1 mV high: its eight crossings move by 1 mV / 3.93 mV per LSB,
# alternately left and right, which no line can absorb
set slope [expr {0.01 * 3.14159265358979 / 8}]
lassign [zc::figure [sweep] {0 0 0.001 0 0 0 0 0}] rms worst
set d [expr {0.001 / $slope}]
check "one offset, rms" {[near $rms [expr {$d * sqrt(8.0 / 63)}] 0.01]}
check "one offset, worst" {[near $worst $d 0.03]}

# the sign: a fine signal whose crossings sit 0.3 LSB late is put back in
# place by a comparator offset of -0.3 LSB at its rising crossings only if
# the slope's sign is kept; a rising-only offset of that size cancels on
# rising crossings and doubles on falling ones
lassign [zc::figure [sweep 5 0.3] $zero] base worst_base
lassign [zc::figure [sweep 5 0.3] [list 0 0 0 0 0 [expr {-0.3 * $slope}] 0 0]] rms worst
check "moved signal seen" {$base > 0.08}
check "offset sign follows the slope" {$worst > $worst_base}

# input faults
check "seven offsets refused" {[catch {zc::figure [sweep] {0 0 0 0 0 0 0}}]}
set broken [sweep]
lset broken 4 [lmap v [lindex $broken 4] {expr {abs($v)}}]
check "a signal that never crosses reads 99" {[lindex [zc::figure $broken $zero] 0] == 99.0}

finish
