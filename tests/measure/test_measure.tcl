# ============================================================================
# test_measure.tcl   known-answer tests of the measurement scripts
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests lib.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts fold_dc.tcl]
source [file join $root scripts codes.tcl]
source [file join $root scripts overdrive.tcl]
source [file join $root scripts wake.tcl]

proc scratch {name text} {
    set path [file join [file dirname [file normalize [info script]]] .. .. build tests $name]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# y = 2 (x - 1.3): one rising crossing at 1.3
set xs {0 1 2 3}
set ys [lmap x $xs {expr {2.0 * ($x - 1.3)}}]
set hits [measure::crossings $xs $ys]
check "one crossing" {[llength $hits] == 1}
check "crossing place" {[near [lindex $hits 0 0] 1.3 1e-9]}
check "rising sign" {[lindex $hits 0 1] == 1}

# falling: the sign must turn over
set ys [lmap x $xs {expr {-2.0 * ($x - 1.3)}}]
check "falling sign" {[lindex [measure::crossings $xs $ys] 0 1] == -1}

# two crossings of a parabola, in order
set xs {0 1 2 3 4 5}
set ys [lmap x $xs {expr {($x - 1.5) * ($x - 3.5)}}]
set hits [measure::crossings $xs $ys]
check "two crossings" {[llength $hits] == 2}
check "crossings in order" {[lindex $hits 0 0] < [lindex $hits 1 0]}
fails "unequal lists" { measure::crossings {0 1 2} {0 1} }

# interpolation
check "at midpoint" {[near [measure::at {0 2} {1 5} 0.5] 2.0 1e-12]}
fails "at outside" { measure::at {0 1} {0 1} 1.5 }

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# two's complement, LSB first: -32 is 100000, +31 is 011111, -1 is 111111
check "code -32" {[measure::code {0 0 0 0 0 1.8} 0.9] == 0}
check "code +31" {[measure::code {1.8 1.8 1.8 1.8 1.8 0} 0.9] == 63}
check "code -1" {[measure::code {1.8 1.8 1.8 1.8 1.8 1.8} 0.9] == 31}
check "code +1, bit order" {[measure::code {1.8 0 0 0 0 0} 0.9] == 33}

set ramp {}
for {set c 0} {$c < 64} {incr c} { lappend ramp $c $c }
check "full ramp, no missing" {[llength [measure::missing $ramp 63]] == 0}
check "full ramp, no bad step" {[measure::bad_steps $ramp] == 0}
set gap [lsearch -all -inline -not $ramp 17]
check "one missing code" {[measure::missing $gap 63] eq {17}}
check "a skipped code is a bad step" {[measure::bad_steps $gap] == 1}
check "a step back is a bad step" {[measure::bad_steps {3 4 3 4}] == 1}
check "a step of two is a bad step" {[measure::bad_steps {3 5}] == 1}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

set xs {1 2 3 4 5}
set ys {3 5 7 9 11}
check "line residuals of a line" {[measure::rms [measure::line_residuals $xs $ys]] < 1e-12}
set res [measure::line_residuals $xs {0 1 0 1 0}]
check "line residual sum zero" {[near [tcl::mathop::+ {*}$res] 0 1e-12]}
check "rms of +-2" {[near [measure::rms {2 -2 2 -2}] 2.0 1e-12]}
check "worst, large last" {[lindex [measure::worst {0.1 -0.3 0.5}] 0] == 0.5}
check "worst, large first" {[lindex [measure::worst {-0.5 0.3 0.1}] 0] == -0.5}
check "worst index" {[lindex [measure::worst {0.1 -0.7 0.5}] 1] == 1}
fails "rms of nothing" { measure::rms {} }

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

fails "missing file" { measure::read_wrdata /nonexistent/file.txt 1 }
set garbled [scratch garbled.txt "0 1\n1 x\n"]
fails "garbled number" { measure::read_wrdata $garbled 1 }
set short [scratch short.txt "0 1 0\n1 2 1\n"]
fails "wrong column count" { measure::read_wrdata $short 2 }
set good [scratch good.txt "0 1 0 5\n1 2 1 6\n"]
set columns [measure::read_wrdata $good 2]
check "columns read" {[lindex $columns 2 1] == 6}
fails "no value printed" { measure::print x nan }

# ----------------------------------------------------------------------------
# Folder sweep
# ----------------------------------------------------------------------------

# ideal fine signals: fine j crosses at j + 1 + 8i, sign alternating
set lines {}
for {set k 0} {$k <= 880} {incr k} {
    set x [expr {-12 + 0.1 * $k}]
    set row [list]
    for {set j 0} {$j < 8} {incr j} {
        lappend row $x [expr {sin(3.14159265358979 * ($x - $j - 1) / 8.0) * 0.01}]
    }
    lappend lines [join $row]
}
set sweep [scratch sweep.txt [join $lines \n]]
lassign [fold_dc::analyse [measure::read_wrdata $sweep 8]] found errors slopes
check "63 crossings" {$found == 63}
check "crossings on their places" {abs([lindex [measure::worst $errors] 0]) < 1e-3}
check "slope of the sine" {[near [lindex $slopes 0] [expr {0.01 * 3.14159265 / 8}] 1e-4]}

# a swapped fine signal crosses in the wrong direction everywhere
set lines {}
for {set k 0} {$k <= 880} {incr k} {
    set x [expr {-12 + 0.1 * $k}]
    set row [list]
    for {set j 0} {$j < 8} {incr j} {
        set sign [expr {$j == 3 ? -1 : 1}]
        lappend row $x [expr {$sign * sin(3.14159265358979 * ($x - $j - 1) / 8.0) * 0.01}]
    }
    lappend lines [join $row]
}
set swapped [scratch swapped.txt [join $lines \n]]
lassign [fold_dc::analyse [measure::read_wrdata $swapped 8]] found errors slopes
check "swapped signal found out" {abs([lindex [measure::worst $errors] 0]) >= 99}

# ----------------------------------------------------------------------------
# Output codes
# ----------------------------------------------------------------------------

# a ramp of codes, one per 10 ns, bits changing at 5 ns into each period
set lines {}
for {set n 0} {$n < 64} {incr n} {
    set bits [expr {($n - 32) & 63}]
    foreach t [list [expr {$n * 10e-9 + 5.1e-9}] [expr {$n * 10e-9 + 14.9e-9}]] {
        set row {}
        for {set b 0} {$b < 6} {incr b} { lappend row $t [expr {($bits >> $b) & 1 ? 1.8 : 0.0}] }
        lappend lines [join $row]
    }
}
set dout [scratch dout.txt [join $lines \n]]
set list [codes::read $dout 10e-9 10e-9 63]
check "codes read back" {[lindex $list 0] == 0 && [lindex $list 62] == 62}
check "codes, no bad step" {[measure::bad_steps $list] == 0}
set flat [scratch flat.txt "0 0 0 0 0 0 0 0 0 0 0 0\n1 0 1 0 1 0 1 0 1 0 1 0\n"]
fails "outputs never rise" { codes::read $flat 0.1 0.1 2 }

# ----------------------------------------------------------------------------
# Overdrive
# ----------------------------------------------------------------------------

check "ends read 0 and 63" {[overdrive::wrong {0 63 0 63} lhlh] == 0}
check "swapped ends both wrong" {[overdrive::wrong {63 0} lh] == 2}
check "a wrapped code is wrong" {[overdrive::wrong {0 31} lh] == 1}
fails "count mismatch" { overdrive::wrong {0 63 0} lh }
fails "unknown sign" { overdrive::wrong {0} x }

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

# DOUT moves at 5 ns into each period; reads at every 10 ns. Code 12 is held
# until EN rises at 351 ns, then the converter gives 32 (reset), 40, then 52.
proc wake_waves {enable held codes} {
    set times {}
    set bits {{} {} {} {} {} {}}
    set value $held
    for {set n 0} {$n < 80} {incr n} {
        set t [expr {$n * 10e-9 + 5.1e-9}]
        set k [expr {$n - int($enable / 10e-9) - 1}]
        if {$k >= 0} { set value [lindex $codes [expr {min($k, [llength $codes] - 1)}]] }
        set word [expr {($value - 32) & 63}]
        foreach at [list $t [expr {$t + 9.8e-9}]] {
            lappend times $at
            for {set b 0} {$b < 6} {incr b} {
                lset bits $b [concat [lindex $bits $b] [expr {($word >> $b) & 1 ? 1.8 : 0.0}]]
            }
        }
    }
    return [list $times $bits]
}
lassign [wake_waves 351e-9 12 {32 40 52 52 52}] times bits
set t [wake::settle $times $bits 10e-9 351e-9 300e-9]
check "wake, known answer" {[near $t [expr {360e-9 + 2 * 10e-9 + 5e-9 - 351e-9}] 1e-12]}
lassign [wake_waves 351e-9 12 {52}] times bits
set quick [wake::settle $times $bits 10e-9 351e-9 300e-9]
check "wake, held code counts as unsettled" {$quick > 0 && $quick < $t}
lassign [wake_waves 351e-9 52 {52}] times bits
fails "wake, held code equal to the settled one" { wake::settle $times $bits 10e-9 351e-9 300e-9 }
fails "wake, window too short" { wake::settle $times $bits 10e-9 351e-9 50e-9 }
lassign [wake_waves 351e-9 12 {32 40 52 20 52 20 52 20 52 20 52 20 52 20 52 20 52 20 52 20 52 20 52 20 52 20 52 20 52 20 52}] times bits
check "wake, unsettled window reports its length" {[wake::settle $times $bits 10e-9 351e-9 300e-9] == 300e-9}

finish
