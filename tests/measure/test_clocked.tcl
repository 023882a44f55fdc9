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
# except fine 2, which sits 0.2 LSB high. Pair 12 carries 3 mV of common
# mode on both plates at sample 6, which is no residual, and pair 20 a 1 mV
# difference at sample 4 before the 2 mV one. The top plates hold 30 mV
# below the input's common mode. Over the last ten samples the taps 30 and 9
# rise together by 3 mV at one sample and the taps 25 and 14 by 4 mV at a
# later one.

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
    set drop [expr {$row % 2 == 0 && $row > 0 ? 0.03 : 0.0}]
    put [clocked::column topp] [expr {1.2 - $drop + ($source + $miss) / 2}]
    put [clocked::column topn] [expr {1.2 - $drop - ($source + $miss) / 2}]
    put [clocked::column sp] [expr {1.2 + $source / 2}]
    put [clocked::column sn] [expr {1.2 - $source / 2}]
    for {set k 0} {$k < 40} {incr k} {
        set v [tap $k]
        if {$row % 2 && $n == $samples - 8 && ($k == 30 || $k == 9)} { set v [expr {$v + 0.003}] }
        if {$row % 2 && $n == $samples - 3 && ($k == 25 || $k == 14)} { set v [expr {$v + 0.004}] }
        put [clocked::column tap $k] $v
    }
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
            } elseif {$n == 6 && $i == 12} {
                set gp [expr {$gp + 0.003}]
                set gn [expr {$gn + 0.003}]
            } elseif {$n == 4 && $i == 20} {
                set gn [expr {$gn - 0.001}]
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
check "tap common-mode drift" {[near [dict get $figures tap_cm_drift_mv] 4.0 1e-6]}
check "hold common mode" {[near [dict get $figures hold_cm_offset_mv] -30.0 1e-6]}
check "no tap comparison without DC taps" {[dict get $figures tap_difference_lsb] == 0}

# DC taps 0.5 mV apart from the run's on tap 33 (pair partner 6) and 0.3 mV
# on tap 2 (partner 37); the run's own common-mode rises do not count
set dc {}
for {set k 0} {$k < 40} {incr k} { lappend dc [tap $k] }
lset dc 33 [expr {[tap 33] - 0.0005}]
lset dc 2 [expr {[tap 2] + 0.0003}]
set figures [clocked::analyse $columns $sweep $positions $warm $spread 10e-9 $lsb_in $lsbf $dc]
check "tap difference against DC" {[near [dict get $figures tap_difference_lsb] [expr {0.0005 / $lsbf}] 1e-6]}
fails "DC taps, one short" { clocked::analyse $columns $sweep $positions $warm $spread 10e-9 $lsb_in $lsbf [lrange $dc 0 38] }

# ----------------------------------------------------------------------------
# Hold-phase waveforms
# ----------------------------------------------------------------------------
# Period 10 ns, CLK rising 0.1 ns into each, 50 ps rows, periods 1 to 4
# judged. STRB pulses twice in period 3. The fine nodes' common mode decays
# from the CLK fall with 0.5 ns, 0.2 V (0.3 V on fine 5 in period 2). Fine 3
# settles from zero to 5 mV with 1 ns in period 4; fine 6 moves far from its
# crossing and is not judged. Every source node settles by 0.2 V with
# 0.3 ns, slice 17 in period 3 with 0.4 ns.

set period 10e-9
set delay  0.1e-9
set wave {}
for {set c 0} {$c < 59} {incr c} { lappend wave {} }
set e1 2.718281828459045
for {set r 0} {$r <= 1200} {incr r} {
    set t [expr {$r * 50e-12}]
    set n [expr {int(($t - $delay) / $period)}]
    set rise [expr {$n * $period + $delay}]
    set fall [expr {$rise + $period / 2}]
    set u [expr {$t - $rise}]
    set h [expr {$t - $fall}]
    set row [list $t]
    set strb [expr {$u >= 0 && $u < 1e-9 ? 1.8 : 0.0}]
    if {$n == 3 && $u >= 2e-9 && $u < 2.5e-9} { set strb 1.8 }
    lappend row $strb [expr {$u >= 1e-9 && $u < $period / 2 ? 1.8 : 0.0}]
    for {set j 0} {$j < 8} {incr j} {
        set a [expr {$n == 2 && $j == 5 ? 0.3 : 0.2}]
        set mode [expr {$h > 0 ? 1.2 + $a * exp(-$h / 0.5e-9) : 1.4}]
        set d 0.0
        if {$h > 0 && $n == 4 && $j == 3} { set d [expr {0.005 * (1 - exp(-$h / 1e-9))}] }
        if {$h > 0 && $j == 6} { set d [expr {0.05 * (1 - exp(-$h / 1e-9))}] }
        lappend row [expr {$mode + $d / 2}] [expr {$mode - $d / 2}]
    }
    for {set s 0} {$s < 40} {incr s} {
        set tau [expr {$n == 3 && $s == 17 ? 0.4e-9 : 0.3e-9}]
        lappend row [expr {$h > 0 ? 0.5 + 0.2 * exp(-$h / $tau) : 0.7}]
    }
    for {set c 0} {$c < 59} {incr c} { lset wave $c [concat [lindex $wave $c] [lindex $row $c]] }
}

set figures [clocked::waveforms $wave $period $delay 1 4 1.8 0.005]
check "two strobes in a period" {[dict get $figures strobes_per_period] == 2}
check "one track start a period" {[dict get $figures track_starts_per_period] == 1}
set expected [expr {300 * (exp(-3.0) - exp(-4.95 / 0.5))}]
check "fine common-mode excursion" {[near [dict get $figures fine_cm_excursion_mv] $expected 0.05]}
set expected [expr {(exp(-3.95) - exp(-4.95))}]
check "fine motion near a crossing" {[near [dict get $figures fine_motion_lsb] $expected 1e-4]}
set expected [expr {0.4 * log(100.0)}]
set got [dict get $figures source_settle_ns]
check "source settling, slow slice" {$got >= $expected - 1e-9 && $got <= $expected + 0.05}
fails "waveforms, a column missing" { clocked::waveforms [lrange $wave 0 57] $period $delay 1 4 1.8 0.005 }
fails "waveforms, no slope" { clocked::waveforms $wave $period $delay 1 4 1.8 0.0 }
fails "waveforms, past the data" { clocked::waveforms $wave $period $delay 1 8 1.8 0.005 }

finish
