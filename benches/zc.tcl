#!/usr/bin/env tclsh
# ============================================================================
# zc.tcl   zero-crossing error of one mismatch sample
# ============================================================================
# A DC sweep of the folders, ladder and interpolator gives the 63 crossings
# and the slope at each; a short transient gives the offset of each of eight
# fine comparators, which moves the crossings of its fine signal by offset
# over slope. The figure is the RMS error of the 63 crossings about their
# least-squares line, in LSB.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sim.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts fold_dc.tcl]
source [file join $here .. scripts zc_analysis.tcl]

set dc [sim::fold_dc -4 68 1.0]

# eight comparators on one slow ramp, up then down, from the fine-node
# impedance; the mean of the two trip points cancels the strobe delay and
# the 0.3 mV step between strobes
set offsets "
.param vspan=4m tramp=270n
.param vcmf=\{vdd - 0.55\}
vavdd AVDD 0 \{vdd\}
vclk clks 0 PULSE(0 \{vdd\} 10n 100p 100p 4.9n 10n)
rclk clks CLK 100
vdiff diff 0 PWL(0 \{-vspan\} 12n \{-vspan\} \{12n + tramp\} \{vspan\} \{12n + 2 * tramp\} \{-vspan\})
bsp srcp 0 V='vcmf + v(diff) / 2'
bsn srcn 0 V='vcmf - v(diff) / 2'
"
for {set j 0} {$j < 8} {incr j} {
    append offsets "rp$j srcp inp$j 3.3k\nrn$j srcn inn$j 3.3k\ncp$j inp$j 0 150f\ncn$j inn$j 0 150f\n"
    append offsets "xc$j inp$j inn$j CLK q$j qb$j done$j AVDD 0 biafad_sa\n"
    append offsets "meas tran up$j find v(diff) when v(q$j)='vdd/2' rise=1 from=15n\n"
    append offsets "meas tran down$j find v(diff) when v(q$j)='vdd/2' fall=1 from=282n\n"
}
append offsets ".control\nset num_threads=1\ntran 50p 552n 0 100p\n.endc\n"
set offsets [string map {"meas tran" ".meas tran"} $offsets]

if {[catch {
    set dir [sim::folder zc]
    sim::run $dir fold_dc $dc
    set log [sim::run $dir offsets $offsets]
    set values [sim::values $log]
    set list {}
    for {set j 0} {$j < 8} {incr j} {
        lappend list [expr {([dict get $values up$j] + [dict get $values down$j]) / 2.0}]
    }
    set sweep [measure::read_wrdata [file join $dir fold_dc.txt] 8]
    lassign [zc::figure $sweep $list] rms worst
    measure::print rms_lsb $rms
    measure::print worst_lsb $worst
    measure::print offset_max_mv [expr {1e3 * [lindex [measure::worst $list] 0]}]
} message]} {
    puts stderr "zc: $message"
    exit 1
}
