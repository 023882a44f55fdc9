# ============================================================================
# test_maxdelay.tcl   known-answer tests of the maximum-delay count
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests lib.tcl]
source [file join $root scripts maxdelay.tcl]

# ----------------------------------------------------------------------------
# Ten periods of 10 ns, CLK rising at 0.1 ns + n period
# ----------------------------------------------------------------------------
# DLYB falls 1.2 ns after each rise. DL rises 0.7 ns after the rise, except
# in period 3 (1.5 ns, after the delay) and period 6 (never).

proc waves {late never} {
    set times {}; set latch {}; set timer {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 50e-12}]
        set n [expr {int(($t - 0.1e-9) / 10e-9)}]
        set u [expr {$t - 0.1e-9 - $n * 10e-9}]
        set on [expr {$n == $late ? 1.5e-9 : 0.7e-9}]
        set dl [expr {$n != $never && $u >= $on && $u < 5e-9 ? 1.8 : 0.0}]
        set db [expr {$u >= 1.2e-9 && $u < 5e-9 ? 0.0 : 1.8}]
        lappend times $t; lappend latch $dl; lappend timer $db
    }
    return [list $times $latch $timer]
}

check "two periods ended by the delay" {[maxdelay::count [waves 3 6] 10e-9 0.1e-9 0 10] == 2}
check "none before period 3" {[maxdelay::count [waves 3 6] 10e-9 0.1e-9 0 3] == 0}
check "late latch alone" {[maxdelay::count [waves 3 -1] 10e-9 0.1e-9 0 10] == 1}
check "order of the two edges" {[maxdelay::count [waves -1 -1] 10e-9 0.1e-9 0 10] == 0}
fails "periods past the data" { maxdelay::count [waves 3 6] 10e-9 0.1e-9 0 12 }
lassign [waves 3 6] times latch timer
set flat {}
foreach v $latch { lappend flat 0.0 }
fails "latch never rises" { maxdelay::count [list $times $flat $timer] 10e-9 0.1e-9 0 10 }
set flat {}
foreach v $timer { lappend flat 1.8 }
fails "no delay edge" { maxdelay::count [list $times $latch $flat] 10e-9 0.1e-9 0 10 }
set bad [file join [file dirname $here] cases maxdelay_garbled.txt]
fails "garbled file" { maxdelay::count [measure::read_wrdata $bad 2] 10e-9 0.1e-9 0 1 }

finish
