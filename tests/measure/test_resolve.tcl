# ============================================================================
# test_resolve.tcl   known-answer tests of the comparator delay
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests lib.tcl]
source [file join $root scripts resolve.tcl]

# ----------------------------------------------------------------------------
# Four periods of 10 ns at 1.8 V
# ----------------------------------------------------------------------------
# CLK rises from 0.1 ns + n period in 100 ps (50 % at 0.15 ns) and falls at
# half period. The output moves in 100 ps, starting at the CLK 50 % point
# plus the delay of its period; a delay of "" leaves it where it is.

proc ramp {t start high} {
    set u [expr {($t - $start) / 100e-12}]
    set u [expr {$u < 0 ? 0.0 : ($u > 1 ? 1.0 : $u)}]
    return [expr {$high ? 1.8 * $u : 1.8 * (1 - $u)}]
}

proc waves {states delays} {
    set times {}; set clock {}; set output {}
    for {set k 0} {$k <= 4100} {incr k} {
        set t [expr {$k * 10e-12}]
        set n [expr {int($t / 10e-9)}]
        set u [expr {$t - $n * 10e-9}]
        lappend times $t
        lappend clock [expr {$u < 5.1e-9 ? [ramp $u 0.1e-9 1] : [ramp $u 5.1e-9 0]}]
        set v [expr {[lindex $states 0] ? 1.8 : 0.0}]
        for {set m 0} {$m <= $n && $m < [llength $delays]} {incr m} {
            set d [lindex $delays $m]
            if {$d eq ""} continue
            set v [ramp $t [expr {$m * 10e-9 + 0.15e-9 + $d - 50e-12}] [lindex $states [expr {$m + 1}]]]
        }
        lappend output $v
    }
    return [list $times $clock $output]
}

# rises 1.3 ns after period 1's CLK, falls 2.1 ns after period 2's
lassign [waves {0 0 1 0 0} {"" 1.3e-9 2.1e-9 ""}] times clock output
set rise [resolve::delay $times $clock $output 10e-9 10e-9 0.9 1]
set fall [resolve::delay $times $clock $output 20e-9 10e-9 0.9 0]
check "rise delay" {[near $rise 1.3e-9 10e-12]}
check "fall delay" {[near $fall 2.1e-9 10e-12]}
check "wrong edge is no toggle" {[resolve::delay $times $clock $output 10e-9 10e-9 0.9 0] == 10e-9}
check "no toggle is a period" {[resolve::delay $times $clock $output 0 10e-9 0.9 1] == 10e-9}
check "state held from before" {[resolve::delay $times $clock $output 30e-9 10e-9 0.9 0] == 10e-9}

# toggles 0.8 ns after the CLK, then back 3 ns after it
lassign [waves {0 1 0} {0.8e-9}] times clock output
set back {}
foreach t $times v $output {
    lappend back [expr {$t > 3.15e-9 ? 0.0 : $v}]
}
check "toggle undone is a period" {[resolve::delay $times $clock $back 0 10e-9 0.9 1] == 10e-9}
check "toggle kept" {[near [resolve::delay $times $clock $output 0 10e-9 0.9 1] 0.8e-9 10e-12]}

# high through period 1 but for a dip from 1 ns to 2 ns after its CLK
set dip {}
foreach t $times v $output {
    lappend dip [expr {$t > 11.15e-9 && $t < 12.15e-9 ? 0.0 : $v}]
}
check "dip is no toggle" {[resolve::delay $times $clock $dip 10e-9 10e-9 0.9 1] == 10e-9}

# worst of unequal delays, in both orders
check "worst last" {[measure::worst {1.1e-9 2.9e-9}] eq {2.9e-9 1}}
check "worst first" {[measure::worst {2.9e-9 1.1e-9}] eq {2.9e-9 0}}
check "worst is a period" {[lindex [measure::worst {1e-9 10e-9 2e-9}] 1] == 1}
fails "worst of nothing" { measure::worst {} }
fails "worst of a word" { measure::worst {1e-9 failed} }

# missing and garbled data
lassign [waves {0 0 1 0 0} {"" 1.3e-9 2.1e-9 ""}] times clock output
fails "window past the data" { resolve::delay $times $clock $output 35e-9 10e-9 0.9 1 }
fails "no CLK rise" { resolve::delay $times [lrepeat [llength $times] 0.0] $output 10e-9 10e-9 0.9 1 }
fails "short output" { resolve::delay $times $clock [lrange $output 1 end] 10e-9 10e-9 0.9 1 }
fails "word in the output" { resolve::delay $times $clock [lreplace $output 5 5 nan?] 10e-9 10e-9 0.9 1 }
fails "times out of order" { resolve::delay [lreplace $times 3 3 1.0] $clock $output 10e-9 10e-9 0.9 1 }
fails "unknown state" { resolve::delay $times $clock $output 10e-9 10e-9 0.9 high }

finish
