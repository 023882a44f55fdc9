#!/usr/bin/env tclsh
# ============================================================================
# netlist.tcl   xschem leaf schematic to SPICE subcircuit
# ============================================================================
# usage: tclsh scripts/netlist.tcl CELL.sch OUTDIR [lvs]
# With lvs the estimates marked lvs_ignore are left out, for layout matching.

lassign $argv schematic outdir mode
set settings {set undo_type memory}
if {$mode eq "lvs"} { append settings "; set lvs_ignore 1" } elseif {$mode ne ""} {
    puts stderr "netlist.tcl: unknown mode $mode"
    exit 2
}
set cell [file rootname [file tail $schematic]]
file mkdir $outdir

# xschem keeps its state under HOME, which CI leaves empty
set home [file join $outdir .home.$cell]
file mkdir [file join $home .xschem]
set env(HOME) $home
set rc [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

set raw [file join $outdir $cell.xschem.spice]
exec xschem -n -s -q -x --rcfile $rc --tcl $settings \
    -o $outdir -N [file tail $raw] $schematic 2>@1

# the top level is written commented out, as **.subckt with *+ lines
set in [open $raw]
set text [read $in]
close $in
set lines {}
set header 0
foreach line [split $text \n] {
    if {[regexp {^\*\*\.(subckt|ends)(.*)$} $line -> word rest]} {
        set line ".$word$rest"
        set header [expr {$word eq "subckt"}]
    } elseif {$header && [string match {\*+*} $line]} {
        set line [string range $line 1 end]
    } else {
        set header 0
    }
    if {$line eq ".end"} continue
    lappend lines $line
}
if {![regexp -line {^\.subckt } [join $lines \n]]} {
    puts stderr "netlist.tcl: $schematic gave no .subckt"
    exit 1
}
set out [open [file join $outdir $cell.spice] w]
puts $out [join $lines \n]
close $out
file delete $raw
