# ============================================================================
# test_clocked.tcl   known-answer tests of the clocked-run analysis
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests lib.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts clocked_analysis.tcl]

# ----------------------------------------------------------------------------
# A synthetic run
# ----------------------------------------------------------------------------
# alpha 0.8 on every folder slice, 0.78 on coarse pairs; coarse pair 3 trips
# 1.5 LSB_F late, so at 24 + 6.5 (1 - 0.8 / 0.78) + 1.5 0.8 / 0.78 LSB; one plate carries 2 mV at sample 5; the input misses its
# step by 9.375 mV (0.5 LSB); the fine signals follow the DC sweep exactly,
# except fine 2, which sits 0.2 LSB high.

set lsbf    0.0136
set lsb_in  0.01875
set alpha   0.8
set vcm     1.0
set warm    3
set spread  16
set positions {32 32 32}
for {set k 0} {$k < 16} {incr k} { lappend positions [expr {2.3 + 4 * $k}] }
lappend positions 4 60 4 60 32
set samples [llength $positions]

# DC sweep: fine j = 0.005 sin(pi (x - j - 1) / 8)
set sweep [list {}]
for {set j 0} {$j < 8} {incr j} { lappend sweep {} }
for {set k 0} {$k <= 288} {incr k} {
    set x [expr {-4 + 0.25 * $k}]
    lset sweep 0 [concat [lindex $sweep 0] $x]
    for {set j 0} {$j < 8} {incr j} {
        lset sweep [expr {$j + 1}] [concat [lindex $sweep [expr {$j + 1}]] [expr {0.005 * sin(3.14159265358979 * ($x - $j - 1) / 8)}]]
    }
}

proc tap {k} { global vcm lsbf; expr {$vcm + ($k - 19.5) * $lsbf} }

set columns {}
for {set i 0} {$i < 159} {incr i} { lappend columns {} }
proc put {col value} { global columns; lset columns $col [concat [lindex $columns $col] $value] }

for {set row 0} {$row <= 2 * $samples} {incr row} {
    put 0 [expr {$row * 5e-9}]
    set n [expr {$row % 2 ? ($row - 1) / 2 : $row / 2 - 1}]
    if {$n < 0} { set n 0 }
    set x [lindex $positions $n]
    set miss [expr {$n >= $warm + $spread && $row % 2 ? 0.009375 : 0.0}]
    set source [expr {($x - 32) * $lsbf / $alpha}]
    put [clocked::column topp] [expr {1.2 + ($source + $miss) / 2}]
    put [clocked::column topn] [expr {1.2 - ($source + $miss) / 2}]
    put [clocked::column sp] [expr {1.2 + $source / 2}]
    put [clocked::column sn] [expr {1.2 - $source / 2}]
    for {set k 0} {$k < 40} {incr k} { put [clocked::column tap $k] [tap $k] }
    set hold [expr {$row % 2 == 0 && $row > 0}]
    set i 0
    foreach f {0 1 2 3} {
        for {set s 0} {$s < 10} {incr s} {
            lassign [clocked::slice_taps $f $s] kp kn
            set gp [tap $kp]
            set gn [tap $kn]
            if {$hold} {
                set gp [expr {$gp - $alpha * $source / 2}]
                set gn [expr {$gn + $alpha * $source / 2}]
            } elseif {$n == 5 && $i == 7} {
                set gp [expr {$gp + 0.002}]
            }
            put [clocked::column slice $i] $gp
            put [expr {[clocked::column slice $i] + 1}] $gn
            incr i
        }
    }
    for {set c 0} {$c < 9} {incr c} {
        lassign [clocked::coarse_taps $c] kp kn
        set gp [tap $kp]
        set gn [tap $kn]
        if {$hold} {
            set late [expr {$c == 3 ? 1.5 * $lsbf : 0.0}]
            set gp [expr {$gp + $late / 2 - 0.78 * $source / 2}]
            set gn [expr {$gn - $late / 2 + 0.78 * $source / 2}]
        }
        put [clocked::column coarse $c] $gp
        put [expr {[clocked::column coarse $c] + 1}] $gn
    }
    for {set j 0} {$j < 8} {incr j} {
        set v [expr {0.005 * sin(3.14159265358979 * ($x - $j - 1) / 8)}]
        if {$j == 2} { set v [expr {$v + 0.2 * 0.005 * 3.14159265358979 / 8 * cos(3.14159265358979 * ($x - $j - 1) / 8)}] }
        put [clocked::column fine $j] [expr {1.2 + $v / 2}]
        put [expr {[clocked::column fine $j] + 1}] [expr {1.2 - $v / 2}]
    }
}

set figures [clocked::analyse $columns $sweep $positions $warm $spread 10e-9 $lsb_in $lsbf]
check "alpha" {[near [dict get $figures alpha_min] 0.8 1e-6] && [near [dict get $figures alpha_max] 0.8 1e-6]}
check "coarse alpha" {[near [dict get $figures coarse_alpha_min] 0.78 1e-6]}
check "coarse trip, late pair found" {[near [dict get $figures coarse_worst_lsb] [expr {8 - 6.5 * 0.8 / 0.78}] 1e-3]}
check "plate residual" {[near [dict get $figures plate_residual_lsb] [expr {0.002 / $lsbf}] 1e-3]}
check "input residual" {[near [dict get $figures input_residual_lsb] 0.5 1e-3]}
check "shift of fine 2" {[near [dict get $figures shift_lsb] 0.2 0.02]}

finish
