# ============================================================================
# test_merge.tcl   known-answer tests of the finger merge
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests lib.tcl]
source [file join $root scripts merge_fingers.tcl]

proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string match XMF* $line]} { lappend found $line }
    }
    return $found
}

proc param {line key} {
    regexp "\\m$key=(\\S+)" $line -> value
    return $value
}

# ----------------------------------------------------------------------------
# Four fingers, two each way round, and a dummy pair
# ----------------------------------------------------------------------------
# Drain-side areas differ from source-side ones, so a swap that forgets the
# areas shows.

set pair {* test cell
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt ad=1 pd=10 as=2 ps=20 w=30 l=0.25
X1 S G D B sky130_fd_pr__nfet_01v8_lvt ad=2 pd=20 as=1 ps=10 w=30 l=0.25
X2 D G S B sky130_fd_pr__nfet_01v8_lvt ad=1 pd=10 as=2 ps=20 w=30 l=0.25
X3 S G D B sky130_fd_pr__nfet_01v8_lvt ad=2 pd=20 as=1 ps=10 w=30 l=0.25
X4 S S S B sky130_fd_pr__nfet_01v8_lvt ad=3 pd=30 as=3 ps=30 w=30 l=0.25
X5 S S S B sky130_fd_pr__nfet_01v8_lvt ad=4 pd=40 as=4 ps=40 w=30 l=0.25
Cw0 D S 1.5e-15
X6 D B sky130_fd_pr__res_high_po_1p41 l=13.3
.ends cell}

set merged [merge::netlist $pair]
set found [devices $merged]
check "two devices left" {[llength $found] == 2}
set main [lindex $found 0]
check "summed width" {[param $main w] == 120}
check "finger count" {[param $main nf] == 4}
check "drain area on the drain" {[param $main ad] == 4 && [param $main as] == 8}
check "drain perimeter on the drain" {[param $main pd] == 40 && [param $main ps] == 80}
check "length kept" {[param $main l] eq "0.25"}
check "nets in order" {[lrange $main 1 4] eq {D G S B}}
set dummy [lindex $found 1]
check "dummies merged" {[param $dummy w] == 60 && [param $dummy nf] == 2 && [param $dummy ad] == 7}
check "capacitor kept" {[string first "Cw0 D S 1.5e-15" $merged] >= 0}
check "resistor kept" {[string first "X6 D B sky130_fd_pr__res_high_po_1p41 l=13.3" $merged] >= 0}
check "ends kept" {[string match "*.ends cell" $merged]}

# ----------------------------------------------------------------------------
# Fingers that must stay apart
# ----------------------------------------------------------------------------

set apart {.subckt cell D G H S B C
X0 D G S B sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=30 l=0.25
X1 D H S B sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=30 l=0.25
X2 D G S B sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=30 l=0.5
X3 D G S C sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=30 l=0.25
X4 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=30 l=0.25
X5 D G S B sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=30 l=0.25
.ends}
check "gate, length, bulk and model keep devices apart" {[llength [devices [merge::netlist $apart]]] == 6}

set two {.subckt one D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
.ends
.subckt two D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
.ends}
set found [devices [merge::netlist $two]]
check "each subcircuit on its own" {[llength $found] == 2 && [param [lindex $found 0] w] == 2}

set wrapped {.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1
+ as=1 ps=1 w=2 l=0.15 nf=2
X1 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
.ends}
set found [devices [merge::netlist $wrapped]]
check "continuation and nf" {[llength $found] == 1 && [param [lindex $found 0] nf] == 3 && [param [lindex $found 0] w] == 4}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

fails "empty input" { merge::netlist "" }
fails "no .ends" { merge::netlist ".subckt cell D\nCw0 D 0 1f" }
fails "no width" { merge::netlist ".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=0.15\n.ends" }
fails "garbled value" { merge::netlist ".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=x ps=1 w=1 l=0.15\n.ends" }
fails "multiplier not merged" { merge::netlist ".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 m=2\n.ends" }
fails "device outside" { merge::netlist "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15\n.subckt c D\n.ends" }
fails "name collision" { merge::netlist ".subckt c D G S B\nXMF0 D B sky130_fd_pr__res_high_po_1p41 l=1\n.ends" }

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set tmp [file join [pwd] build tests merge]
file mkdir $tmp
set in [file join $tmp in.spice]
set out [file join $tmp out.spice]
set f [open $in w]; puts $f $pair; close $f
file delete -force $out
set status [catch {exec tclsh [file join $root scripts merge_fingers.tcl] $in $out} result]
check "command writes the file" {!$status && [file exists $out]}
set f [open $in w]; puts $f ".subckt cell D"; close $f
check "command fails on a bad file" {[catch {exec tclsh [file join $root scripts merge_fingers.tcl] $in $out}]}
check "command fails on a missing file" {[catch {exec tclsh [file join $root scripts merge_fingers.tcl] [file join $tmp none.spice] $out}]}

finish
