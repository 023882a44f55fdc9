#!/usr/bin/env tclsh
# ============================================================================
# compspeed.tcl   fine comparators resolving a quarter LSB on their folders
# ============================================================================
# The folders, interpolator and fine comparators run with the ladder, the
# clock generator and the sampler at zero input. Each pair gate is held
# through its plate switch on its own tap line, as in the folder DC sweep,
# and all tap lines move together in tracking, so that the gates sit at x.
# x counts ladder steps at the gates, so a quarter step is a quarter LSB at
# the input. Each fine comparator converts its DC-sweep crossing plus, then
# minus, a quarter step, each after a conversion 1.5 steps on the other
# side. The figure is the longest delay from the CLK rise to the toggle of
# the SR output, and a case that does not toggle counts as a full period.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sim.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts resolve.tcl]

# timing and steps
set period  10e-9
set quarter 0.25
set prime   1.5
set warmup  6

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Half the gate step for each x, set 3.5 ns after the CLK rise of the period
# before its conversion. That is past the 3 ns limit and in tracking at
# every corner.
proc schedule {xs} {
    global period
    set points {}
    set n 0
    foreach x $xs {
        set x [format %.4e [expr {($x - 32) * [sim::lsbf] / 2}]]
        if {$n == 0} {
            lappend points 0 $x
        } else {
            set t [expr {($n - 1) * $period + 3.6e-9}]
            lappend points [format %.4e $t] [lindex $points end] [format %.4e [expr {$t + 0.2e-9}]] $x
        }
        incr n
    }
    return $points
}

proc tap {k} { return [format T%02d $k] }
proc pairs {prefix} { set l {}; for {set k 0} {$k < 40} {incr k} { lappend l [format $prefix%02d $k] }; return [join $l] }

proc deck {xs} {
    global period
    set taps {}
    for {set k 0} {$k < 40} {incr k} { lappend taps [tap $k] }
    set stop [expr {[llength $xs] * $period + 0.5e-9}]
    set on [lrepeat 20 GON]

    set text "
.include \$ROOT/benches/lib/sources.spice
.include \$ROOT/spice/biafad_plates.spice
.include \$ROOT/spice/biafad_sampler.spice
.include \$ROOT/spice/biafad_clkgen.spice
.param lsbf=[sim::lsbf] xcoarse=36

* supplies, references, bias
vavdd AVDD 0 {vdd}
vbdd  BVDD 0 {vdd}
xib   IBIAS BVDD 0 bench_ibias
xref  VREFP VREFN VCM 0 bench_refs
xladder VREFP VREFN VCM $taps ENA ENAB AVDD 0 biafad_ladder
xbias IBIAS VBN VCASC ENA ENAB AVDD 0 biafad_bias

* CLK and EN through 50 ohm
vclk clks 0 PULSE(0 {dvdd} 0.1n 100p 100p {$period / 2 - 100p} $period)
rclk clks CLK 50
ven  ens 0 {dvdd}
ren  ens EN 50
xclk CLK EN DF0 DF1 DF2 DF3 DF4 DF5 DF6 DF7 DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8
+ STRB PS TRK TRKB HLD HLDB ENA ENAB AVDD 0 biafad_clkgen

* sampler at zero input, for the loads on the clock phases and top plates
vsp sp 0 1.2
rsp sp VINP 25
rsn sp VINN 25
xsamp VINP VINN TOPP TOPN VREFP VREFN VCM G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 PS TRK HLD HLDB AVDD AVDD 0
+ biafad_sampler

* pair gates at x through the plate switches
vgon GON 0 {vdd + 1.4}
vd   VD 0 PWL([schedule $xs])
"
    for {set f 0} {$f < 4} {incr f} {
        append text "\n* folder $f\n"
        set lines {}
        foreach side {p n} control {{0 VD} {VD 0}} {
            for {set s 0} {$s < 10} {incr s} {
                set k [expr {$side eq "p" ? 4 * $s + $f : 39 - 4 * $s - $f}]
                append text "e$side$f$s t$side$f$s [tap $k] $control 1\n"
                lappend lines t$side$f$s
            }
        }
        set gates {}
        foreach side {P N} { for {set s 0} {$s < 10} {incr s} { lappend gates $side$f$s } }
        append text "xf$f TOPP TOPN $lines $on $gates 0 biafad_plates\n"
    }

    append text "
* drawn core and fine comparators, as in the converter
xfcore [pairs P] [pairs N] VBN VCASC TRKB ENA A0 B0 A1 B1 A2 B2 A3 B3 MA1 MB1 MA3 MB3 MA5 MB5 MA7 MB7
+ AVDD 0 biafad_fcore
xcf0 A0  B0  STRB F0 QF0 DF0 AVDD 0 biafad_sa
xcf1 MA1 MB1 STRB F1 QF1 DF1 AVDD 0 biafad_sa
xcf2 A1  B1  STRB F2 QF2 DF2 AVDD 0 biafad_sa
xcf3 MA3 MB3 STRB F3 QF3 DF3 AVDD 0 biafad_sa
xcf4 A2  B2  STRB F4 QF4 DF4 AVDD 0 biafad_sa
xcf5 MA5 MB5 STRB F5 QF5 DF5 AVDD 0 biafad_sa
xcf6 A3  B3  STRB F6 QF6 DF6 AVDD 0 biafad_sa
xcf7 MA7 MB7 STRB F7 QF7 DF7 AVDD 0 biafad_sa

* coarse comparators at x = 36, 4 steps or more from their thresholds
"
    for {set c 0} {$c < 9} {incr c} {
        append text "vcp$c cp$c [tap [expr {36 - 4 * $c}]] {(xcoarse - 32) * lsbf / 2}\n"
        append text "vcn$c cn$c [tap [expr {4 + 4 * $c}]] {-(xcoarse - 32) * lsbf / 2}\n"
        append text "xcc$c cp$c cn$c STRB C$c QC$c DC$c AVDD 0 biafad_sac\n"
    }

    append text "
.save v(CLK) v(F0) v(F1) v(F2) v(F3) v(F4) v(F5) v(F6) v(F7) v(STRB) v(TRKB) v(xclk.DL) v(xclk.DLYB)
+ v(A0) v(B0) v(MA1) v(MB1) v(A1) v(B1) v(MA3) v(MB3) v(A2) v(B2) v(MA5) v(MB5) v(A3) v(B3) v(MA7) v(MB7)
+ v(DF0) v(DF1) v(DF2) v(DF3) v(DF4) v(DF5) v(DF6) v(DF7)

* The operating point of the slow corners converges only with a 1 Tohm
* shunt on every node, which draws 3 pA at most.
.option rshunt=1e12

.control
set num_threads=1
tran 100p $stop 0 50p
wrdata outputs.txt v(CLK) v(F0) v(F1) v(F2) v(F3) v(F4) v(F5) v(F6) v(F7)
wrdata nodes.txt v(STRB) v(TRKB) v(xclk.DL) v(xclk.DLYB) v(A0,B0) v(MA1,MB1) v(A1,B1) v(MA3,MB3) v(A2,B2) v(MA5,MB5) v(A3,B3) v(MA7,MB7)
wrdata done.txt v(DF0) v(DF1) v(DF2) v(DF3) v(DF4) v(DF5) v(DF6) v(DF7)
.endc
"
    return $text
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

if {[catch {
    set dir [sim::folder compspeed]
    set level [expr {[sim::setting DVDD [sim::vdd]] / 2.0}]

    # rising crossing of fine j nearest x = j + 33
    sim::run $dir fold_dc [sim::fold_dc 31 42 0.05]
    set sweep [measure::read_wrdata [file join $dir fold_dc.txt] 8]
    set xs [lindex $sweep 0]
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

    # The first conversions let the fine-node common mode settle from the
    # operating point. Each case follows a conversion on the other side, so
    # that the comparator must toggle whatever the case before it gave.
    set cases {}
    set inputs [lrepeat $warmup [expr {[lindex $places 0] - $prime}]]
    set smallest ""
    for {set j 0} {$j < 8} {incr j} {
        foreach sign {1 -1} want {1 0} {
            set x [expr {[lindex $places $j] + $sign * $quarter}]
            lappend inputs [expr {[lindex $places $j] - $sign * $prime}]
            lappend cases [list $j $want [llength $inputs]]
            lappend inputs $x
            set drive [expr {abs([measure::at $xs [lindex $sweep [expr {$j + 1}]] $x]) * 1e3}]
            if {$smallest eq "" || $drive < $smallest} { set smallest $drive }
        }
    }
    lappend inputs [lindex $inputs end]

    sim::run $dir speed [deck $inputs]
    set columns [measure::read_wrdata [file join $dir outputs.txt] 9]
    set times [lindex $columns 0]
    set clock [lindex $columns 1]

    # delay of each case, worst by sign
    set all {}
    set by(1) {}
    set by(0) {}
    set missed 0
    foreach case $cases {
        lassign $case j want n
        set from [expr {$n * $period}]
        set d [resolve::delay $times $clock [lindex $columns [expr {$j + 2}]] $from $period $level $want]
        if {$d >= $period} { incr missed }
        lappend all $d
        lappend by($want) $d
        measure::print f${j}_[expr {$want ? "rise" : "fall"}]_ns [expr {$d * 1e9}]
    }
    foreach want {1 0} name {rise fall} {
        lassign [measure::worst $by($want)] d j
        measure::print ${name}_ns [expr {$d * 1e9}]
        measure::print ${name}_comparator $j
    }
    measure::print overdrive_mv $smallest
    measure::print missed $missed
    measure::print resolve_ns [expr {[lindex [measure::worst $all] 0] * 1e9}]
} message]} {
    puts stderr "compspeed: $message"
    exit 1
}
