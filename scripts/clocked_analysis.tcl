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

# taps: the 40 DC tap voltages of the ladder alone, or {} to skip the
# comparison of the tap differences with them
proc clocked::analyse {data sweep positions warm spread period lsb_in lsbf {taps {}}} {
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

    # plate residual at the end of tracking, as each pair's difference
    set plate 0.0
    set pairs {}
    set i 0
    foreach f {0 1 2 3} {
        for {set s 0} {$s < 10} {incr s} {
            lappend pairs [column slice $i] [slice_taps $f $s]
            incr i
        }
    }
    for {set c 0} {$c < 9} {incr c} { lappend pairs [column coarse $c] [coarse_taps $c] }
    for {set n $warm} {$n < $samples} {incr n} {
        set row [expr {2 * $n + 1}]
        foreach {col pair} $pairs {
            lassign $pair kp kn
            set wanted [expr {[value $data [column tap $kp] $row] - [value $data [column tap $kn] $row]}]
            set r [expr {abs([diff $data $col $row] - $wanted)}]
            if {$r > $plate} { set plate $r }
        }
    }

    # pair tap differences at the sampling instant against their DC values
    set tap_error 0.0
    if {[llength $taps]} {
        if {[llength $taps] != 40} { error "clocked: 40 DC taps needed, got [llength $taps]" }
        for {set n $warm} {$n < $samples} {incr n} {
            set row [expr {2 * $n + 1}]
            foreach {col pair} $pairs {
                lassign $pair kp kn
                set now [expr {[value $data [column tap $kp] $row] - [value $data [column tap $kn] $row]}]
                set r [expr {abs($now - ([lindex $taps $kp] - [lindex $taps $kn]))}]
                if {$r > $tap_error} { set tap_error $r }
            }
        }
    }

    # taps' common mode at the sampling instant over the last ten samples
    set drift 0.0
    for {set k 20} {$k < 40} {incr k} {
        set modes {}
        for {set n [expr {$samples - 10}]} {$n < $samples} {incr n} {
            set row [expr {2 * $n + 1}]
            lappend modes [expr {([value $data [column tap $k] $row] + [value $data [column tap [expr {39 - $k}]] $row]) / 2}]
        }
        set range [expr {[tcl::mathfunc::max {*}$modes] - [tcl::mathfunc::min {*}$modes]}]
        if {$range > $drift} { set drift $range }
    }

    # hold common mode of the top plates against the input's
    set offsets {}
    for {set n $warm} {$n < $samples} {incr n} {
        set row [expr {2 * $n + 2}]
        set top [expr {([value $data [column topp] $row] + [value $data [column topn] $row]) / 2}]
        set input [expr {([value $data [column sp] $row] + [value $data [column sn] $row]) / 2}]
        lappend offsets [expr {$top - $input}]
    }
    set hold_cm [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]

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
        tap_cm_drift_mv    [expr {1e3 * $drift}] \
        tap_difference_lsb [expr {$tap_error / $lsb_f}] \
        hold_cm_offset_mv  [expr {1e3 * $hold_cm}] \
        input_residual_lsb [expr {$input / $lsb_in}] \
        shift_lsb          [expr {abs($shift)}] \
        shifts_compared    $compared]
}

# ----------------------------------------------------------------------------
# Waveforms of the hold phase
# ----------------------------------------------------------------------------
# wave columns: time, STRB, PS, the 16 fine nodes in fine-signal order, the
# 40 slice source nodes. CLK rises at n period + delay. The figures cover
# samples first to last: strobes and track starts in a period, the fine
# nodes' common-mode excursion over the last part of the hold, the fine
# signals' motion over the last ns before the strobe near their crossings
# (in LSB through slope, V per LSB), and the time after the CLK fall at
# which the last source node comes within band of its value at the strobe.

proc clocked::edges {times values level from to} {
    set count 0
    set i [index $times $from]
    set last [lindex $values $i]
    for {incr i} {$i < [llength $times] && [lindex $times $i] <= $to} {incr i} {
        set v [lindex $values $i]
        if {$last < $level && $v >= $level} { incr count }
        set last $v
    }
    return $count
}

# first row at or after t
proc clocked::index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t > [lindex $times $high]} { error "clocked: $t lies beyond the data" }
    while {$low < $high} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $times $mid] < $t} { set low [expr {$mid + 1}] } else { set high $mid }
    }
    return $low
}

proc clocked::waveforms {wave period delay first last vdd slope {band 2e-3} {quiet 1.5e-9}} {
    set times [lindex $wave 0]
    if {[llength $wave] != 59} {
        error "clocked: waveforms need 59 columns, got [llength $wave]"
    }
    if {$slope <= 0} { error "clocked: slope must be positive" }
    set half [expr {$vdd / 2.0}]
    set strobes 0
    set tracks 0
    set excursion 0.0
    set motion 0.0
    set settle 0.0
    for {set n $first} {$n <= $last} {incr n} {
        set rise [expr {$n * $period + $delay}]
        set fall [expr {$rise + $period / 2}]
        set strobe [expr {$rise + $period}]
        set from [expr {$rise - 0.2e-9}]
        set to [expr {$strobe - 0.2e-9}]
        set count [edges $times [lindex $wave 1] $half $from $to]
        if {$count > $strobes} { set strobes $count }
        set count [edges $times [lindex $wave 2] $half $from $to]
        if {$count > $tracks} { set tracks $count }

        set end [expr {$strobe - 0.05e-9}]
        set i0 [index $times [expr {$fall + $quiet}]]
        set i1 [index $times $end]
        if {[lindex $times $i1] > $end} { incr i1 -1 }
        for {set j 0} {$j < 8} {incr j} {
            set p [lindex $wave [expr {3 + 2 * $j}]]
            set m [lindex $wave [expr {4 + 2 * $j}]]
            set mode [expr {([measure::at $times $p $end] + [measure::at $times $m $end]) / 2}]
            for {set i $i0} {$i <= $i1} {incr i} {
                set e [expr {abs(([lindex $p $i] + [lindex $m $i]) / 2 - $mode)}]
                if {$e > $excursion} { set excursion $e }
            }
            set now [expr {[measure::at $times $p $end] - [measure::at $times $m $end]}]
            if {abs($now) > 2 * $slope} continue
            set before [expr {[measure::at $times $p [expr {$end - 1e-9}]] - [measure::at $times $m [expr {$end - 1e-9}]]}]
            set e [expr {abs($now - $before) / $slope}]
            if {$e > $motion} { set motion $e }
        }

        set i0 [index $times $fall]
        for {set s 0} {$s < 40} {incr s} {
            set vs [lindex $wave [expr {19 + $s}]]
            set final [measure::at $times $vs $end]
            for {set i $i1} {$i >= $i0} {incr i -1} {
                if {abs([lindex $vs $i] - $final) > $band} break
            }
            if {$i >= $i0} {
                set t [expr {[lindex $times [expr {$i + 1}]] - $fall}]
                if {$t > $settle} { set settle $t }
            }
        }
    }
    return [dict create \
        strobes_per_period      $strobes \
        track_starts_per_period $tracks \
        fine_cm_excursion_mv    [expr {1e3 * $excursion}] \
        fine_motion_lsb         $motion \
        source_settle_ns        [expr {1e9 * $settle}]]
}
