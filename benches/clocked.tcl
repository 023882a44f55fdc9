#!/usr/bin/env tclsh
# ============================================================================
# clocked.tcl   held gates, plates and fine signals with the real clocks
# ============================================================================
# One run of the converter on a staircase of DC inputs, read 0.1 ns before
# each CLK edge and as waveforms through the hold phase, and one DC sweep of
# the folders at the same corner.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sim.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts clocked_analysis.tcl]
source [file join $here .. scripts fold_dc.tcl]

# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------

set period    10e-9
set lsb_in    18.75e-3
set warmup    {32 32 32 32 32 32 32 32 32 32 32 32}
set spread    {}
for {set k 0} {$k < 16} {incr k} { lappend spread [expr {2.3 + 4 * $k}] }
set steps     {4 60 4 60}
set positions [concat $warmup $spread $steps {32}]

# input for sample n moves 0.4 ns after sample n - 1 is taken
proc staircase {positions period lsb sign} {
    set points [list 0 [expr {1.2 + $sign * ([lindex $positions 0] - 32) * $lsb / 2}]]
    set n 0
    foreach x $positions {
        set v [expr {1.2 + $sign * ($x - 32) * $lsb / 2}]
        if {$n > 0} {
            set t [expr {($n - 1) * $period + $period / 2 + 0.5e-9}]
            lappend points [format %.4e $t] [lindex $points end] [format %.4e [expr {$t + 0.2e-9}]] $v
        }
        incr n
    }
    return $points
}

set nodes {v(xadc.TOPP) v(xadc.TOPN) v(sp) v(sn)}
for {set k 0} {$k < 40} {incr k} { lappend nodes [format v(xadc.T%02d) $k] }
for {set k 0} {$k < 40} {incr k} {
    lappend nodes [format v(xadc.xcore.P%02d) $k] [format v(xadc.xcore.N%02d) $k]
}
for {set c 0} {$c < 9} {incr c} { lappend nodes v(xadc.xcoarse.GP$c) v(xadc.xcoarse.GN$c) }
foreach {p n} {A0 B0 MA1 MB1 A1 B1 MA3 MB3 A2 B2 MA5 MB5 A3 B3 MA7 MB7} {
    lappend nodes v(xadc.xcore.$p) v(xadc.xcore.$n)
}

set wave [list v(xadc.STRB) v(xadc.PS)]
foreach {p n} {A0 B0 MA1 MB1 A1 B1 MA3 MB3 A2 B2 MA5 MB5 A3 B3 MA7 MB7} {
    lappend wave v(xadc.xcore.$p) v(xadc.xcore.$n)
}
for {set k 0} {$k < 40} {incr k} { lappend wave v(xadc.xcore.xfcore.[sim::pair_net $k VS]) }

set debug {}
foreach name {F0 F1 F2 F3 F4 F5 F6 F7 C0 C1 C2 C3 C4 C5 C6 C7 C8} { lappend debug v(xadc.$name) }
foreach name {D0 D1 D2 D3 D4 D5} { lappend debug v($name) }
set half [expr {[sim::vdd] / 2.0}]
set stop [expr {[llength $positions] * $period + 0.2e-9}]
set tran "
.include \$ROOT/benches/lib/sources.spice
.include \$ROOT/spice/biafad.spice
.include \$ROOT/benches/lib/converter_bench_top.spice
.param tclk=$period tclkdelay=0.1n
vsp sp 0 PWL([staircase $positions $period $lsb_in 1])
vsn sn 0 PWL([staircase $positions $period $lsb_in -1])
ven ens 0 {dvdd}
.save [join $nodes] [join $wave] v(CLK) [join $debug]
.control
set num_threads=1
tran [expr {$period / 2}] $stop 0 100p
wrdata wave.txt [join $wave]
linearize [join $nodes] [join $debug]
wrdata clocked.txt [join $nodes]
wrdata outputs.txt [join $debug]
setplot tran1
meas tran track_start_s when v(xadc.PS)=$half rise=1 td=100n
meas tran clk_rise_s when v(CLK)=$half rise=1 td=100n
let track_ns = (track_start_s - clk_rise_s) * 1e9
echo \"track_start_ns = \$&track_ns\"
.endc
"

set dc [sim::fold_dc -4 68 0.25]

# the ladder alone at DC, for the tap differences
set tapnames {}
for {set k 0} {$k < 40} {incr k} { lappend tapnames [format T%02d $k] }
set ladder "
.include \$ROOT/benches/lib/sources.spice
vavdd AVDD 0 \{vdd\}
vena ENA 0 \{vdd\}
venab ENAB 0 0
xref VREFP VREFN VCM 0 bench_refs
xladder VREFP VREFN VCM [join $tapnames] ENA ENAB AVDD 0 biafad_ladder
.control
set num_threads=1
op
"
foreach name $tapnames { append ladder "print v($name)\n" }
append ladder ".endc\n"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

if {[catch {
    set dir [sim::folder clocked]
    set log [sim::run $dir clocked $tran]
    sim::run $dir fold_dc $dc
    set text [sim::run $dir ladder $ladder]
    set taps {}
    foreach name $tapnames {
        if {![regexp -line "^v\\([string tolower $name]\\) = (\\S+)" $text -> value]} {
            error "no DC value of $name"
        }
        lappend taps $value
    }
    set track [dict get [sim::values $log] track_start_ns]
    set data [measure::read_wrdata [file join $dir clocked.txt] [llength $nodes]]
    set sweep [measure::read_wrdata [file join $dir fold_dc.txt] 8]
    set figures [clocked::analyse $data $sweep $positions [llength $warmup] [llength $spread] $period $lsb_in [sim::lsbf] $taps]
    dict for {name value} $figures { measure::print $name $value }
    lassign [fold_dc::analyse $sweep] found errors slopes
    set slope [clocked::median $slopes]
    set waves [measure::read_wrdata [file join $dir wave.txt] [llength $wave]]
    set first [llength $warmup]
    set figures [clocked::waveforms $waves $period 0.1e-9 $first [expr {[llength $positions] - 2}] [sim::vdd] $slope]
    dict for {name value} $figures { measure::print $name $value }
    measure::print track_start_ns $track
} message]} {
    puts stderr "clocked: $message"
    exit 1
}
