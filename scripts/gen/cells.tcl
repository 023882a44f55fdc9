# ============================================================================
# cells.tcl   writes the folder, ladder, bias and anchor schematics
# ============================================================================
# usage: tclsh scripts/gen/cells.tcl   (from the project root)
# The schematics it writes are the sources of these cells; edit this file and
# run it again rather than editing them.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts gen schematic.tcl]

# sampling capacitors with their parasitics and plate switches, shared by the
# folder and coarse slices
proc sampling_pair {side bottom cap_note switch_note {pair_note ""}} {
    mim CP -300 -150 VGP TOPP $side $side $cap_note
    mim CN -100 -150 VGN TOPN $side $side $pair_note
    cap CBP -300 -20 TOPP AVSS $bottom "bottom-plate parasitic estimate"
    cap CBN -100 -20 TOPN AVSS $bottom "bottom-plate parasitic estimate"
    cap CWP 100 -150 VGP AVSS 4f "gate wire estimate"
    cap CWN 250 -150 VGN AVSS 4f "gate wire estimate"
    cap CGP -300 260 GP AVSS 3f "boost line estimate"
    cap CGN -100 260 GN AVSS 3f "boost line estimate"
    cap CJP -450 120 TAPP AVSS 4f "p-well junction estimate"
    cap CJN -550 120 TAPN AVSS 4f "p-well junction estimate"
    fet nfet_01v8 MSP -300 120 TAPP GP VGP TAPP 2.5 0.15 $switch_note
    fet nfet_01v8 MSN -100 120 TAPN GN VGN TAPN 2.5 0.15
}

hdr "biafad_fsamp.sch   folder sampling slice, capacitor pair and plate switches"
set x -400
foreach {k net} {iopin TOPP iopin TOPN iopin TAPP iopin TAPN ipin GP ipin GN iopin VGP iopin VGN iopin AVSS} {
    pin $k $x -300 $net; incr x 60
}
sampling_pair 14 12f "400 fF, alpha 0.77" "tau 0.2 ns, own p-well" "400 fF, alpha 0.77"
save xschem/biafad_fsamp.sch

# ---------------------------------------------------------------- fpair
hdr "biafad_fpair.sch   folder pair slice, pair and degenerated tail"
set x -400
foreach {k net} {ipin VGP ipin VGN iopin OUTA iopin OUTB ipin VBN ipin ENA iopin AVSS} {
    pin $k $x -300 $net; incr x 60
}
fet nfet_01v8_lvt M1 100 120 OUTA VGP VS AVSS 120 0.25 "WL 30 um2, gm/Id 25"
fet nfet_01v8_lvt M2 300 120 OUTB VGN VS AVSS 120 0.25
cap CWS 450 120 VS AVSS 5f "source wire estimate"
fetn nfet_01v8 MT 200 300 VS VBN VT AVSS 10 1 2 "30 uA, matched by RD; saturated down to VS 0.45 V"
res RD 220 450 VT VD AVSS 1.41 25 "6 kohm, 0.18 V drop"
fet nfet_01v8 MPD 200 600 VD ENA AVSS AVSS 2 0.15 "power-down switch"
save xschem/biafad_fpair.sch

# ---------------------------------------------------------------- fload
hdr "biafad_fload.sch   folder cascodes, loads, offset current, output short"
set x -400
foreach {k net} {iopin XA iopin XB iopin OUTA iopin OUTB ipin VCASC ipin TRKB ipin VBN ipin ENA iopin AVDD iopin AVSS} {
    pin $k $x -300 $net; incr x 60
}
res RLA -300 -150 AVDD OUTA AVSS 1.41 13.3 "3.3 kohm, 0.55 V at 5.5 tails"
res RLB -100 -150 AVDD OUTB AVSS 1.41 13.3
fet pfet_01v8 MSH 100 -150 OUTB TRKB OUTA AVDD 10 0.15 "output short, 150 ohm"
fet nfet_01v8_lvt MCA -300 50 OUTA VCASC XA AVSS 20 0.15 "165 uA, isolates pair drains"
fet nfet_01v8_lvt MCB -100 50 OUTB VCASC XB AVSS 20 0.15
cap CXA -300 200 XA AVSS 30f "drain line wire estimate"
cap CXB -100 200 XB AVSS 30f "drain line wire estimate"
cap COA 100 50 OUTA AVSS 8f "output wire estimate"
cap COB 250 50 OUTB AVSS 8f "output wire estimate"
# offset current, a copy of the slice tail
fetn nfet_01v8 MT 400 150 XB VBN VT AVSS 10 1 2 "one tail, cancels the even-pair offset"
res RD 420 300 VT VD AVSS 1.41 25
fet nfet_01v8 MPD 400 450 VD ENA AVSS AVSS 2 0.15
save xschem/biafad_fload.sch

# ---------------------------------------------------------------- interp
hdr "biafad_interp.sch   x2 resistive interpolator"
set x -400
foreach {k net} {iopin A0 iopin B0 iopin A1 iopin B1 iopin A2 iopin B2 iopin A3 iopin B3 iopin MA1 iopin MB1 iopin MA3 iopin MB3 iopin MA5 iopin MB5 iopin MA7 iopin MB7 iopin AVSS} {
    pin $k $x -300 $net; incr x 50
}
set x -400
foreach {from mid to} {A0 MA1 A1 B0 MB1 B1 A1 MA3 A2 B1 MB3 B2 A2 MA5 A3 B2 MB5 B3 A3 MA7 B0 B3 MB7 A0} {
    set i [expr {($x+400)/50}]
    res R${i}a $x -100 $from $mid AVSS 1.41 13.3 [expr {$i==0 ? "3.3 kohm, string two loads: settles in 0.65 ns" : ""}]
    res R${i}b $x 50 $mid $to AVSS 1.41 13.3
    cap CM$i $x 200 $mid AVSS 8f
    incr x 50
}
note -400 300 "folder 3 joins folder 0 with its output swapped"
save xschem/biafad_interp.sch

# ---------------------------------------------------------------- cslice
hdr "biafad_cslice.sch   coarse capacitor pair with replica gate load"
set x -400
foreach {k net} {iopin TOPP iopin TOPN iopin TAPP iopin TAPN ipin GP ipin GN iopin VGP iopin VGN iopin AVSS} {
    pin $k $x -300 $net; incr x 60
}
sampling_pair 8.5 5f "150 fF, input load" "as the folder slice"
mim CRP 100 120 VGP AVSS 4.4 4.4 "folder alpha: gate load less comparator, scaled"
mim CRN 300 120 VGN AVSS 4.4 4.4
note 100 250 "MIM, not a MOS replica: a MOS gate near threshold is too nonlinear"
save xschem/biafad_cslice.sch

# ---------------------------------------------------------------- ladder
hdr "biafad_ladder.sch   differential tap string, decoupled taps, centre at VCM"
set x -600
set ports {iopin VREFP iopin VREFN iopin VCM}
for {set k 0} {$k < 40} {incr k} { lappend ports iopin [format T%02d $k] }
lappend ports ipin ENA ipin ENAB iopin AVDD iopin AVSS
foreach {k net} $ports {
    pin $k $x -400 $net; incr x 40
}

# ends
fetn nfet_01v8_lvt MPN -600 -200 VREFN ENA RN AVSS 480 0.15 32 "power-down switch, 4 ohm, 23 at ss_cold"
res REN -400 -100 RN T00 AVSS 5.73 3.62 "end, 2.75 units"
res REP 1650 -100 T39 RP AVSS 5.73 3.62 "end, 2.75 units"
fetn pfet_01v8 MPP 1800 -200 VREFP ENAB RP AVDD 480 0.15 48 "power-down switch, 11 ohm, 13 at ss_cold"

# string, centre tied to VCM
set x -200
for {set k 0} {$k < 39} {incr k} {
    set a [format T%02d $k]; set b [format T%02d [expr {$k+1}]]
    if {$k == 19} {
        res RU19a $x -200 T19 VCM AVSS 5.73 0.5 "centre unit as two, at VCM"
        res RU19b [expr {$x+40}] -200 T19 VCM AVSS 5.73 0.5
        res RU19c $x -100 VCM T20 AVSS 5.73 0.5
        res RU19d [expr {$x+40}] -100 VCM T20 AVSS 5.73 0.5
        incr x 80
        continue
    }
    res RU$k $x -200 $a $b AVSS 5.73 0.5 [expr {$k==0 ? "100 ohm unit, plates settle on it" : ""}]
    incr x 40
}

# tap decoupling
set x -200
for {set k 0} {$k < 40} {incr k} {
    mim CD$k $x 100 [format T%02d $k] AVSS 15.5 15.5 [expr {$k==0 ? "0.5 pF, takes the plate-switch charge" : ""}]
    incr x 40
}
save xschem/biafad_ladder.sch

# ---------------------------------------------------------------- bias
hdr "biafad_bias.sch   x2 bias stage, tail, cascode and replica lines"
set x -500
foreach {k net} {iopin IBIAS opin VBN opin VCASC ipin ENA ipin ENAB iopin AVDD iopin AVSS} {
    pin $k $x -400 $net; incr x 60
}
fet nfet_01v8_lvt MIN -500 -250 IBIAS ENA ND1 AVSS 8 0.5 "cuts IBIAS; LVT passes 0.8 V at ss_cold"
fet nfet_01v8 MD1 -500 -50 ND1 ND1 AVSS AVSS 4 2 "10 uA diode"
fet nfet_01v8 MOFF1 -350 -50 ND1 ENAB AVSS AVSS 1 0.15
fet nfet_01v8 MX2 -200 -50 NP1 ND1 AVSS AVSS 8.1 2 "x2, 20 uA; 8.1 for the width offset"
fetn pfet_01v8 MP1 -200 -250 NP1 NP1 AVDD AVDD 12 1 2 "local diode, 20 uA, 1.32 V at ss_cold"
fet pfet_01v8 MOFF2 -50 -250 NP1 ENA AVDD AVDD 1 0.15
# tail line
fetn pfet_01v8 MP2 100 -250 VBN NP1 AVDD AVDD 54 1 9 "90 uA, fast tail line"
fetn nfet_01v8 MTR 100 -50 VBN VBN VTR AVSS 30 1 6 "three tails in parallel"
res RDR 120 100 VTR VDR AVSS 1.41 7.5 "2 kohm, a third of RD"
fet nfet_01v8 MPDR 100 250 VDR ENA AVSS AVSS 4 0.15
fet nfet_01v8 MOFF3 250 -50 VBN ENAB AVSS AVSS 1 0.15
# cascode line
fetn pfet_01v8 MP3 400 -250 VCASC NP1 AVDD AVDD 36 1 6 "60 uA, stiff cascode line"
fet nfet_01v8_lvt MCR 400 -50 VCASC VCASC VCR AVSS 7.2 0.15 "cascode density, 165 uA per 20 um"
res RCR 420 100 VCR AVSS AVSS 0.35 11.8 "12.5 kohm, cascode sources near 0.75 V"
fet nfet_01v8 MOFF4 550 -50 VCASC ENAB AVSS AVSS 1 0.15
mim CDC 550 150 VCASC AVSS 23 23 "1 pF, holds the line against cascode kick"
mim CDB 250 150 VBN AVSS 23 23 "1 pF, holds the tail line"
save xschem/biafad_bias.sch

hdr "biafad_anchor.sch   hold common mode of the top plates"
set x -400
foreach {k net} {iopin TOPP iopin TOPN ipin HLD ipin HLDB iopin AVDD iopin AVSS} {
    pin $k $x -300 $net; incr x 60
}
fetn pfet_01v8 MAP -100 -150 CM HLDB TOPP AVDD 80 0.15 8 "on in hold, 45 ohm, top plates settle in 0.3 ns"
fetn pfet_01v8 MAN 100 -150 CM HLDB TOPN AVDD 80 0.15 8
for {set k 0} {$k < 9} {incr k} {
    mim CA$k [expr {300 + 60*$k}] -150 CM AVSS 30 30 [expr {$k==0 ? "16.6 pF, settles to the hold common mode" : ""}]
}
cap CWC 900 -150 CM AVSS 20f "wire estimate"

# The input switch leaves about 0.25 pC of channel and overlap charge on its
# top plate as it opens. HLD rising returns it through these capacitors, so
# the hold common mode stays near the input's.
mim CCP -100 150 TOPP HLD 8.4 8.4 "140 fF, 1.8 V step returns 0.25 pC"
mim CCN 100 150 TOPN HLD 8.4 8.4
save xschem/biafad_anchor.sch
