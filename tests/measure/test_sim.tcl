# ============================================================================
# test_sim.tcl   parsing of ngspice output in the command benches
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests lib.tcl]
source [file join $root scripts sim.tcl]

# two measures on successive lines, one with trailing words
set log "up0                 =  -1.333970e-04\ndown0               =  -1.564232e-04\nd3 = 1.25e-09 targ= 5.3e-08 trig= 5.2e-08\nnot a value line\n"
set values [sim::values $log]
check "both lines read" {[dict exists $values up0] && [dict exists $values down0]}
check "value kept exactly" {[dict get $values down0] == -1.564232e-04}
check "trailing words ignored" {[dict get $values d3] == 1.25e-09}
check "text line ignored" {![dict exists $values not]}

# a failed measure leaves no value
set values [sim::values "x = failed\ny = 2\n"]
check "failed measure has no value" {![dict exists $values x] && [dict get $values y] == 2}

# error lines: a measure with no event passes only where failures are read
set empty "d1 = failed\nError: measure  d1  trig(TARG) : out of interval\n"
check "empty measure tolerated when read" {[llength [sim::bad_lines $empty 1]] == 0}
check "empty measure fails otherwise" {[llength [sim::bad_lines $empty 0]] == 1}
set vector "Error: no such vector xadc.vcm\nError: measure  d1  trig(TARG) : out of interval\n"
check "other errors still fail" {[sim::bad_lines $vector 1] eq {{Error: no such vector xadc.vcm}}}
check "clean log has none" {[llength [sim::bad_lines "d1 = 1e-9\nNote: done\n" 0]] == 0}

# pair nets: flat extracted core against the schematic's slice instances
set dir [file join $root build tests sim]
file mkdir $dir
proc netlist {name text} {
    global dir
    set path [file join $dir $name]
    set out [open $path w]; puts $out $text; close $out
    return $path
}
set flat [netlist flat.spice ".subckt biafad_fcore P00 N00 AVSS\nX0 xa0 P00 xp00_vs AVSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25\nX1 xa0 P07 xp07_vs AVSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25\n.ends"]
set tree [netlist tree.spice ".subckt biafad_fcore P00 N00 AVSS\nxp00 P00 N00 XB0 XA0 VBN ENA AVSS biafad_fpair\n.ends"]
set other [netlist other.spice ".subckt biafad_core TOPP TOPN\n.ends"]
check "extracted core is flat" {[sim::pair_net 0 VS $flat] eq "xp00_vs"}
check "slice number kept" {[sim::pair_net 7 VS $flat] eq "xp07_vs"}
check "schematic core keeps the slice" {[sim::pair_net 0 VS $tree] eq "xp00.VS"}
check "a slice missing from the flat netlist is not invented" {[sim::pair_net 12 VS $flat] eq "xp12.VS"}
fails "netlist without the core" { sim::pair_net 0 VS $other }
fails "missing netlist" { sim::pair_net 0 VS [file join $dir none.spice] }

finish
