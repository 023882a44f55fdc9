# ============================================================================
# gates.tcl   writes the logic gate schematics
# ============================================================================
# usage: tclsh scripts/gen/gates.tcl   (from the project root)
# The schematics it writes are the sources of these cells; edit this file and
# run it again rather than editing them.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts gen schematic.tcl]

proc begin {cell title inputs} {
    hdr "biafad_$cell.sch   $title" scripts/gen/gates.tcl
    set x -400
    foreach net $inputs { pin ipin $x -300 $net; incr x 60 }
    foreach {kind net} {opin Y iopin AVDD iopin AVSS} { pin $kind $x -300 $net; incr x 60 }
}

# nodes of a series stack from top to bottom
proc stack {top inputs bottom} {
    set count [llength $inputs]
    if {$count == 2} { return [list $top MID $bottom] }
    set nodes [list $top]
    for {set k 1} {$k < $count} {incr k} { lappend nodes M$k }
    return [lappend nodes $bottom]
}

proc inverter {cell title wp lp wn ln why_p {why_n ""}} {
    begin $cell $title A
    fet pfet_01v8 MP 0 0   Y A AVDD AVDD $wp $lp $why_p
    fet nfet_01v8 MN 0 150 Y A AVSS AVSS $wn $ln $why_n
    save xschem/biafad_$cell.sch
}

# parallel PMOS in a row, NMOS stack in a column with A next to Y
proc nand {cell title inputs wp wn why_p {why_n ""}} {
    begin $cell $title $inputs
    set nodes [stack Y $inputs AVSS]
    set x 0
    set y 150
    foreach in $inputs upper [lrange $nodes 0 end-1] lower [lrange $nodes 1 end] {
        fet pfet_01v8 MP$in $x 0 Y $in AVDD AVDD $wp 0.18 $why_p
        fet nfet_01v8 MN$in 0 $y $upper $in $lower AVSS $wn 0.15 $why_n
        set why_p ""; set why_n ""
        incr x 360; incr y 120
    }
    save xschem/biafad_$cell.sch
}

# PMOS stack in a column with A next to AVDD, parallel NMOS in a row
proc nor {cell title inputs wp wn why_p {why_n ""}} {
    begin $cell $title $inputs
    set nodes [stack AVDD $inputs Y]
    set x 0
    set y 0
    foreach in $inputs upper [lrange $nodes 0 end-1] lower [lrange $nodes 1 end] {
        fet pfet_01v8 MP$in 0 $y $lower $in $upper AVDD $wp 0.18 $why_p
        set why_p ""
        incr y 120
    }
    foreach in $inputs {
        fet nfet_01v8 MN$in $x $y Y $in AVSS AVSS $wn 0.15 $why_n
        set why_n ""
        incr x 360
    }
    save xschem/biafad_$cell.sch
}

# ---------------------------------------------------------------- inverters
set leakage "L 0.18, off-leakage 300x below 0.15"
inverter ginv1  "inverter, drive 1"            1.5  0.18 0.5  0.15 $leakage "minimum logic drive"
inverter ginv4  "inverter, drive 4"            6    0.18 2    0.15 $leakage "fan-out of about 4"
inverter ginv16 "inverter, drive 16"           24   0.18 8    0.15 $leakage "drives 0.3 pF in 100 ps"
inverter gdly   "long-channel delay inverter"  0.84 0.7  0.42 0.7  "slow stage for maximum delay"

# ---------------------------------------------------------------- NAND
nand gnand2   "two-input NAND"          {A B}   2   2   "balanced with series NMOS"
nand gnand2x4 "two-input NAND, strong"  {A B}   12  10  "fast rise at CLK fall"
nand gnand3   "three-input NAND"        {A B C} 1.5 3   "balanced with three in series"

# ---------------------------------------------------------------- NOR
nor gnor2   "two-input NOR"                    {A B}   4   1   "balanced with series PMOS"
nor gnor2x2 "two-input NOR, medium"            {A B}   10  3   "drives two 16x inverters"
nor gnor2x4 "two-input NOR, strong pull-down"  {A B}   28  10  "track start edge into 0.4 pF" \
    "sampling edge, 0.1 ns into 0.4 pF"
nor gnor3   "three-input NOR"                  {A B C} 4   1   "three in series"
