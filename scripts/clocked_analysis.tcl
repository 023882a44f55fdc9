# ============================================================================
# clocked_analysis.tcl   figures of the clocked staircase run
# ============================================================================
# Column layout of the clocked run: time, TOPP, TOPN, sp, sn, taps T00..T39,
# VGP and VGN of the 40 folder slices (folder-major), GP and GN of the nine
# coarse pairs, then the 16 fine nodes in fine-signal order. Rows are 0.1 ns
# before each CLK edge: row 2n + 1 ends the tracking of sample n, row 2n + 2
# ends its hold.

namespace eval clocked {}

proc clocked::column {name {index 0}} {
    switch -- $name {
        topp   { return 1 }
        topn   { return 2 }
        sp     { return 3 }
        sn     { return 4 }
        tap    { return [expr {5 + $index}] }
        slice  { return [expr {45 + 2 * $index}] }
        coarse { return [expr {125 + 2 * $index}] }
        fine   { return [expr {143 + 2 * $index}] }
    }
    error "clocked: no column $name"
}

# ladder taps of folder slice (f, s) and coarse pair c, as in the core
proc clocked::slice_taps {f s} {
    set t [expr {2 * $f + 1 + 8 * ($s - 1) - 32}]
    return [list [expr {($t - 1) / 2 + 20}] [expr {-($t + 1) / 2 + 20}]]
}

proc clocked::coarse_taps {c} {
    set t [expr {8 * $c - 32}]
    return [list [expr {$t / 2 + 20}] [expr {-$t / 2 + 20}]]
}

proc clocked::value {data col row} {
    set v [lindex $data $col $row]
    if {$v eq ""} { error "clocked: no row $row in column $col" }
    return $v
}

proc clocked::diff {data col row} {
    expr {[value $data $col $row] - [value $data [expr {$col + 1}] $row]}
}

proc clocked::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n == 0} { error "clocked: median of nothing" }
    if {$n % 2} { return [lindex $sorted [expr {$n / 2}]] }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# least-squares a + b v through (v, y); returns {a b}
proc clocked::fit {vs ys} {
    set n [llength $vs]
    if {$n < 2} { error "clocked: a fit needs two points" }
    set sv 0.0; set sy 0.0; set svv 0.0; set svy 0.0
    foreach v $vs y $ys {
        set sv [expr {$sv + $v}]; set sy [expr {$sy + $y}]
        set svv [expr {$svv + $v * $v}]; set svy [expr {$svy + $v * $y}]
    }
    set b [expr {($n * $svy - $sv * $sy) / ($n * $svv - $sv * $sv)}]
    return [list [expr {($sy - $b * $sv) / $n}] $b]
}

proc clocked::analyse {data sweep positions warm spread period lsb_in lsbf} {
    set samples [llength $positions]
    if {[llength [lindex $data 0]] < 2 * $samples} {
        error "clocked: [llength [lindex $data 0]] rows for $samples samples"
    }
    set chosen {}
    for {set n $warm} {$n < $warm + $spread} {incr n} { lappend chosen $n }
    set row0 [expr {2 * $warm + 1}]
    set lsb_f [expr {([value $data [column tap 39] $row0] - [value $data [column tap 0] $row0]) / 39.0}]

    # alpha of each folder slice
    set alphas {}
    for {set i 0} {$i < 40} {incr i} {
        set each {}
        foreach n $chosen {
            set top [diff $data [column topp] [expr {2 * $n + 1}]]
            if {abs($top) < 0.1} continue
            set track [diff $data [column slice $i] [expr {2 * $n + 1}]]
            set hold [diff $data [column slice $i] [expr {2 * $n + 2}]]
            lappend each [expr {($track - $hold) / $top}]
        }
        lappend alphas [median $each]
    }
    set alpha [expr {[tcl::mathop::+ {*}$alphas] / 40.0}]

    # coarse trip points in LSB, on the folders' scale
    set coarse_alphas {}
    set worst_trip 0.0
    for {set c 0} {$c < 9} {incr c} {
        set vs {}; set ys {}
        foreach n $chosen {
            lappend vs [diff $data [column topp] [expr {2 * $n + 1}]]
            lappend ys [expr {-[diff $data [column coarse $c] [expr {2 * $n + 2}]]}]
        }
        lassign [fit $vs $ys] a b
        lappend coarse_alphas $b
        set trip [expr {32 + (-$a / $b) * $alpha / $lsb_f}]
        set error [expr {$trip - 8 * $c}]
        if {abs($error) > abs($worst_trip)} { set worst_trip $error }
    }

    # plate residual at the end of tracking, every plate, every sample
    set plate 0.0
    for {set n $warm} {$n < $samples} {incr n} {
        set row [expr {2 * $n + 1}]
        set i 0
        foreach f {0 1 2 3} {
            for {set s 0} {$s < 10} {incr s} {
                lassign [slice_taps $f $s] kp kn
                set col [column slice $i]
                foreach {gcol k} [list $col $kp [expr {$col + 1}] $kn] {
                    set r [expr {abs([value $data $gcol $row] - [value $data [column tap $k] $row])}]
                    if {$r > $plate} { set plate $r }
                }
                incr i
            }
        }
        for {set c 0} {$c < 9} {incr c} {
            lassign [coarse_taps $c] kp kn
            set col [column coarse $c]
            foreach {gcol k} [list $col $kp [expr {$col + 1}] $kn] {
                set r [expr {abs([value $data $gcol $row] - [value $data [column tap $k] $row])}]
                if {$r > $plate} { set plate $r }
            }
        }
    }

    # input residual after the full-scale steps
    set input 0.0
    for {set n [expr {$warm + $spread}]} {$n < $samples - 1} {incr n} {
        set row [expr {2 * $n + 1}]
        set r [expr {abs([diff $data [column topp] $row] - [diff $data [column sp] $row])}]
        if {$r > $input} { set input $r }
    }

    # clocked fine signals against the DC sweep at the same held gates
    set xs [lindex $sweep 0]
    set shift 0.0
    set compared 0
    foreach n $chosen {
        set sum 0.0
        set i 0
        foreach f {0 1 2 3} {
            for {set s 0} {$s < 10} {incr s} {
                lassign [slice_taps $f $s] kp kn
                set taps [expr {[value $data [column tap $kp] $row0] - [value $data [column tap $kn] $row0]}]
                set sum [expr {$sum + $taps - [diff $data [column slice $i] [expr {2 * $n + 2}]]}]
                incr i
            }
        }
        set vx [expr {32 + $sum / 40.0 / $lsbf}]
        for {set j 0} {$j < 8} {incr j} {
            set ys [lindex $sweep [expr {$j + 1}]]
            set near 0
            foreach hit [measure::crossings $xs $ys] {
                if {abs([lindex $hit 0] - $vx) < 1.0} { set near 1 }
            }
            if {!$near} continue
            set dc [measure::at $xs $ys $vx]
            set slope [expr {([measure::at $xs $ys [expr {$vx + 0.25}]] - [measure::at $xs $ys [expr {$vx - 0.25}]]) / 0.5}]
            set held [diff $data [column fine $j] [expr {2 * $n + 2}]]
            set s [expr {($held - $dc) / $slope}]
            if {abs($s) > abs($shift)} { set shift $s }
            incr compared
        }
    }
    if {$compared < 8} {
        error "clocked: only $compared fine signals lay near a crossing"
    }

    return [dict create \
        alpha_min          [tcl::mathfunc::min {*}$alphas] \
        alpha_max          [tcl::mathfunc::max {*}$alphas] \
        coarse_alpha_min   [tcl::mathfunc::min {*}$coarse_alphas] \
        coarse_alpha_max   [tcl::mathfunc::max {*}$coarse_alphas] \
        coarse_worst_lsb   [expr {abs($worst_trip)}] \
        plate_residual_lsb [expr {$plate / $lsb_f}] \
        input_residual_lsb [expr {$input / $lsb_in}] \
        shift_lsb          [expr {abs($shift)}] \
        shifts_compared    $compared]
}
