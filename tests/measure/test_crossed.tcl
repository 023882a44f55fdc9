# ============================================================================
# test_crossed.tcl   headers, decks and run reading of the crossed corners
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests lib.tcl]
source [file join $root scripts crossed.tcl]

# ----------------------------------------------------------------------------
# Header, from a kit tree of empty files
# ----------------------------------------------------------------------------

set kit [file join $root build tests crossed_kit]
file delete -force $kit
set combined [file join $kit sky130A libs.tech combined]
foreach file {
    continuous/parameters_fet_sf.spice continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice continuous/parameters_res_low.spice
    continuous/parameters_cap_high.spice continuous/models_global.spice
    continuous/models_fet.spice continuous/models_bjt.spice
    continuous/models_diodes.spice continuous/models_resistors.spice
    continuous/models_capacitors.spice corners/sf.spice
    corners/sf/specialized_cells.spice rescap/res_typical__cap_typical.spice
    rescap/res_typical__cap_typical__lin.spice rescap/res_low__cap_high.spice
    rescap/res_low__cap_high__lin.spice
} {
    file mkdir [file dirname [file join $combined $file]]
    close [open [file join $combined $file] w]
}
set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set env(PDK_ROOT) $kit

set text [crossed::header sf 1.62 85 nom nom]
check "typical passives take the typical rescap file" {[string match "*rescap/res_typical__cap_typical.spice\n*" $text]}
check "process parameters included" {[string match "*parameters_fet_sf.spice*" $text]}
check "temperature and supply set" {[string match "*.temp 85\n.param vdd=1.62\n.param dvdd=1.62\n" $text]}
set text [crossed::header sf 1.98 -40 low high]
check "passives crossed apart" {[string match "*parameters_res_low.spice*parameters_cap_high.spice*res_low__cap_high__lin.spice*" $text]}
fails "unknown process" { crossed::header nokit 1.8 27 nom nom }
fails "missing rescap file" { crossed::header sf 1.8 27 high low }
unset env(PDK_ROOT)
fails "no PDK_ROOT" { crossed::header sf 1.8 27 nom nom }
if {$saved ne ""} { set env(PDK_ROOT) $saved }

# ----------------------------------------------------------------------------
# Deck rewriting
# ----------------------------------------------------------------------------

set deck "title\n.include build/xschem/biafad_sa.spice\n.lib /kit/sky130.lib.spice ff\n.param vdd   = 1.8\n.param vdd=1.98 dvdd=1.98 tclk=10n\n.param vfine = {vdd-0.55}\n.param avdd2=1.8"
set text [crossed::deck $deck [file join $root benches] /h/header.spice 1.62]
set lines [split $text \n]
check "title kept" {[lindex $lines 0] eq "title"}
check "include made absolute from the root" {[lindex $lines 1] eq ".include [file join $root build xschem biafad_sa.spice]"}
check "lib call replaced" {[lindex $lines 2] eq ".include /h/header.spice"}
check "spaced supply set" {[lindex $lines 3] eq ".param vdd   = 1.62"}
check "both supplies set, others kept" {[lindex $lines 4] eq ".param vdd=1.62 dvdd=1.62 tclk=10n"}
check "expression kept" {[lindex $lines 5] eq ".param vfine = {vdd-0.55}"}
check "other names kept" {[lindex $lines 6] eq ".param avdd2=1.8"}
set text [crossed::deck ".include lib/cells.spice\n.lib /k/sky130.lib.spice tt" [file join $root benches] /h 1.8]
check "include found beside the deck" {[lindex [split $text \n] 0] eq ".include [file join $root benches lib cells.spice]"}
fails "missing include" { crossed::deck ".include nowhere.spice\n.lib /k/sky130.lib.spice tt" $root /h 1.8 }
fails "no lib call" { crossed::deck ".param vdd=1.8" $root /h 1.8 }
fails "two lib calls" { crossed::deck ".lib /k/sky130.lib.spice tt\n.lib /k/sky130.lib.spice ss" $root /h 1.8 }

# ----------------------------------------------------------------------------
# Expected names and reading a run
# ----------------------------------------------------------------------------

set names [crossed::expected ".meas tran Od_ns param='1'\n.MEAS TRAN t1 when v(a)=1\nmeas dc avdd_ma find x at=1\necho \"supply_ua = \$&supply\"\n* .meas in a comment\nlet x = 1"]
check "meas, control meas and echo names" {$names eq {od_ns t1 avdd_ma supply_ua}}

set log "od_ns               =  1.25000e+00\nt1 = 3.5e-09 targ= 5e-09\n"
lassign [crossed::collect $log {od_ns t1} 0] values failures
check "clean run has no failure" {[llength $failures] == 0}
check "value read" {[dict get $values od_ns] == 1.25}
lassign [crossed::collect "$log\nStack = 0 bytes.\n" {od_ns t1} 0] values failures
check "unnamed lines left out" {[lsort [dict keys $values]] eq {od_ns t1}}
lassign [crossed::collect $log {od_ns t1 glitch_mv} 0] values failures
check "missing measure fails" {[string match "*glitch_mv*" [lindex $failures 0]]}
lassign [crossed::collect "od_ns = failed\nt1 = 1\n" {od_ns t1} 0] values failures
check "failed measure fails" {[llength $failures] >= 1 && ![dict exists $values od_ns]}
lassign [crossed::collect "od_ns = nan\nt1 = 1\n" {od_ns t1} 0] values failures
check "garbled value fails" {[llength $failures] == 1}
lassign [crossed::collect "Error: no such vector v(q)\nod_ns = 1\n" {od_ns} 0] values failures
check "ngspice error fails" {[llength $failures] == 1}
lassign [crossed::collect $log {od_ns t1} 139] values failures
check "crash fails" {[lindex $failures 0] eq "ngspice exit 139"}
lassign [crossed::collect $log {od_ns t1} "none (not run)"] values failures
check "run never made fails" {[llength $failures] == 1}
lassign [crossed::collect "" {} 0] values failures
check "empty log with no names fails" {[llength $failures] == 1}
lassign [crossed::collect $log {od_ns} 0 "crossings = 63\n" {crossings min_slope_mv}] values failures
check "post value read" {[dict get $values crossings] == 63}
check "post figure missing fails" {[string match "*min_slope_mv*" [lindex $failures 0]]}

# ----------------------------------------------------------------------------
# Limits, both orders
# ----------------------------------------------------------------------------

check "max met"      {[crossed::judge 1.2 max 1.5] eq ""}
check "max missed"   {[crossed::judge 1.6 max 1.5] eq "miss"}
check "min met"      {[crossed::judge 63 min 63] eq ""}
check "min missed"   {[crossed::judge 62 min 63] eq "miss"}
check "abs met"      {[crossed::judge -0.5 abs 0.9] eq ""}
check "abs negative" {[crossed::judge -1.0 abs 0.9] eq "miss"}
check "abs positive" {[crossed::judge 1.0 abs 0.9] eq "miss"}
fails "unknown test" { crossed::judge 1 above 0 }

file delete -force $kit
finish
