#!/usr/bin/env tclsh
# ============================================================================
# compspeed.tcl   fine comparators resolving a quarter LSB in the converter
# ============================================================================
# The folder DC sweep places each fine signal's crossing near mid-range; a
# short clocked run gives alpha, which turns those crossings into input
# voltages. The converter then converts each crossing plus and minus a
# quarter LSB, so that every fine comparator sees that overdrive through its
# folder and interpolator, with the real clock generator and tracking that
# starts as soon as the comparators have decided. The figure is the longest
# delay from strobe to the toggle of the comparator's output; a comparator
# that does not toggle counts as a full period.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sim.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts fold_dc.tcl]

set period 10e-9
set lsbf   [sim::lsbf]

set dc [sim::fold_dc 28 44 0.05]

# converter on a list of differential inputs, one per conversion
proc converter {inputs extra} {
    global period
    set points {}
    set pointn {}
    set n 0
    foreach v $inputs {
        if {$n == 0} {
            lappend points 0 [expr {1.2 + $v / 2}]
            lappend pointn 0 [expr {1.2 - $v / 2}]
        } else {
            set t [expr {($n - 1) * $period + $period / 2 + 0.5e-9}]
            foreach list {points pointn} sign {1 -1} {
                upvar 0 $list l
                lappend l [format %.4e $t] [lindex $l end] [format %.4e [expr {$t + 0.2e-9}]] [expr {1.2 + $sign * $v / 2}]
            }
        }
        incr n
    }
    set stop [expr {([llength $inputs] + 1) * $period + 1e-9}]
    return "
.include \$ROOT/benches/lib/sources.spice
.include \$ROOT/spice/biafad.spice
.include \$ROOT/benches/lib/converter_bench_top.spice
.param tclk=$period tclkdelay=0.1n
vsp sp 0 PWL($points)
vsn sn 0 PWL($pointn)
ven ens 0 \{dvdd\}
.save v(xadc.TOPP) v(xadc.TOPN) v(xadc.xcore.xf1.xs5.VGP) v(xadc.xcore.xf1.xs5.VGN) v(xadc.STRB)
+ v(xadc.F0) v(xadc.F1) v(xadc.F2) v(xadc.F3) v(xadc.F4) v(xadc.F5) v(xadc.F6) v(xadc.F7)
$extra
.control
set num_threads=1
tran 100p $stop 0 50p
.endc
"
}

if {[catch {
    set dir [sim::folder compspeed]
    sim::run $dir fold_dc $dc
    set sweep [measure::read_wrdata [file join $dir fold_dc.txt] 8]
    set xs [lindex $sweep 0]

    # crossing of fine j at x = j + 33, rising
    set places {}
    for {set j 0} {$j < 8} {incr j} {
        set found ""
        foreach hit [measure::crossings $xs [lindex $sweep [expr {$j + 1}]]] {
            lassign $hit at direction
            if {$direction > 0 && abs($at - ($j + 33)) < 1.5} { set found $at }
        }
        if {$found eq ""} { error "no rising crossing of fine $j near x = [expr {$j + 33}]" }
        lappend places $found
    }

    # alpha from two held samples of a folder-1 pair
    set calibrate [list 0 0 0 -0.25 0.25 0]
    set extra ""
    foreach {name node at} [list \
            p1 xadc.TOPP [expr {3 * $period + 5e-9}] n1 xadc.TOPN [expr {3 * $period + 5e-9}] \
            p2 xadc.TOPP [expr {4 * $period + 5e-9}] n2 xadc.TOPN [expr {4 * $period + 5e-9}] \
            a1 xadc.xcore.xf1.xs5.VGP [expr {4 * $period + 0.05e-9}] b1 xadc.xcore.xf1.xs5.VGN [expr {4 * $period + 0.05e-9}] \
            a2 xadc.xcore.xf1.xs5.VGP [expr {5 * $period + 0.05e-9}] b2 xadc.xcore.xf1.xs5.VGN [expr {5 * $period + 0.05e-9}]] {
        append extra ".meas tran $name find v($node) at=$at\n"
    }
    set v [sim::values [sim::run $dir calibrate [converter $calibrate $extra]]]
    set top [expr {([dict get $v p2] - [dict get $v n2]) - ([dict get $v p1] - [dict get $v n1])}]
    set held [expr {([dict get $v a2] - [dict get $v b2]) - ([dict get $v a1] - [dict get $v b1])}]
    set alpha [expr {-$held / $top}]
    if {$alpha < 0.3 || $alpha > 1.0} { error "alpha of $alpha is not a sampler's" }

    # each crossing plus, then minus, a quarter LSB
    set inputs {0 0 0}
    foreach x $places {
        foreach delta {0.25 -0.25} {
            lappend inputs [expr {($x + $delta - 32) * $lsbf / $alpha}]
        }
    }
    set extra ""
    set k 0
    for {set j 0} {$j < 8} {incr j} {
        foreach edge {rise fall} {
            set n [expr {3 + $k}]
            set from [expr {($n + 1) * $period - 1e-9}]
            append extra ".meas tran d$k trig v(xadc.STRB) val='vdd/2' rise=1 td=$from targ v(xadc.F$j) val='vdd/2' $edge=1 td=$from\n"
            incr k
        }
    }
    set log [sim::run $dir speed [converter $inputs $extra] 1]
    set values [sim::values $log]
    set worst 0.0
    set missed 0
    for {set k 0} {$k < 16} {incr k} {
        if {[dict exists $values d$k] && [dict get $values d$k] > 0 && [dict get $values d$k] < $period} {
            set d [dict get $values d$k]
        } else {
            set d $period
            incr missed
        }
        if {$d > $worst} { set worst $d }
    }
    measure::print alpha $alpha
    measure::print missed $missed
    measure::print resolve_ns [expr {$worst * 1e9}]
} message]} {
    puts stderr "compspeed: $message"
    exit 1
}
