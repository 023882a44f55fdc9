# ============================================================================
# comparators.tcl   writes the fine and coarse comparator schematics
# ============================================================================
# usage: tclsh scripts/gen/comparators.tcl   (from the project root)
# The schematics it writes are the sources of these cells; edit this file and
# run it again rather than editing them.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts gen schematic.tcl]

# ----------------------------------------------------------------------------
# Shared topology
# ----------------------------------------------------------------------------

# name, kind, drain, gate, source, x, y
set topology {
    MRLP  p LP    CLK   AVDD  0    0
    MRXP  p XP    CLK   AVDD  400  0
    MLP   p LP    LN    AVDD  800  0
    MLN   p LN    LP    AVDD  1200 0
    MRXN  p XN    CLK   AVDD  1600 0
    MRLN  p LN    CLK   AVDD  2000 0
    MNP   n LP    LN    XP    800  160
    MNN   n LN    LP    XN    1200 160
    MINP  n XP    INP   TAIL  800  320
    MINN  n XN    INN   TAIL  1200 320
    MRT   p TAIL  CLK   AVDD  1600 320
    MTAIL n TAIL  CLK   AVSS  1000 480
    MISP  p S     LP    AVDD  0    700
    MISN  n S     LP    AVSS  0    820
    MIRP  p R     LN    AVDD  400  700
    MIRN  n R     LN    AVSS  400  820
    MQP1  p QM    R     AVDD  800  660
    MQP2  p Q     QB    QM    800  760
    MQN1  n Q     R     AVSS  800  860
    MQN2  n Q     QB    AVSS  800  960
    MBP1  p QBM   S     AVDD  1200 660
    MBP2  p QB    Q     QBM   1200 760
    MBN1  n QB    S     AVSS  1200 860
    MBN2  n QB    Q     AVSS  1200 960
    MDP1  p DM    S     AVDD  1600 660
    MDP2  p DONEB R     DM    1600 760
    MDN1  n DONEB S     AVSS  1600 860
    MDN2  n DONEB R     AVSS  1600 960
    MDOP  p DONE  DONEB AVDD  2000 700
    MDON  n DONE  DONEB AVSS  2000 820
}

# sizes give each device its model, W, L, fingers and reason, wires each node
# its load in farads and reason
# kick, when given, is the side of a MIM capacitor from each input to CLK;
# neutral the side of one from each input to the opposite pair drain
proc comparator {cell title sizes wires {kick ""} {neutral ""}} {
    global topology
    hdr "$cell.sch   $title" scripts/gen/comparators.tcl

    set x -400
    foreach {kind net} {ipin INP ipin INN ipin CLK opin Q opin QB opin DONE iopin AVDD iopin AVSS} {
        pin $kind $x -300 $net
        incr x 60
    }

    note 0 -120 "StrongARM, every node precharged in reset"
    note 0 600 "Output inverters, SR latch and DONE"
    foreach {name kind drain gate source x y} $topology {
        lassign [dict get $sizes $name] model w l nf why
        set bulk [expr {$kind eq "p" ? "AVDD" : "AVSS"}]
        fetn $model $name $x $y $drain $gate $source $bulk $w $l $nf $why
    }

    if {$kick ne ""} {
        note 2200 -120 "Strobe kick return"
        mim CKP 2200 -40 INP CLK $kick $kick "returns most of the channel charge"
        mim CKN 2200 70  INN CLK $kick $kick ""
        cap CBK 2400 -40 CLK AVSS 2f "both bottom plates, estimate"
    }
    if {$neutral ne ""} {
        note 2200 200 "Drain kick neutralization"
        mim CNP 2200 280 INN XP $neutral $neutral "about the pair's gate-drain charge"
        mim CNN 2200 390 INP XN $neutral $neutral ""
        cap CBNP 2400 280 XP AVSS 0.4f "bottom plate, estimate"
        cap CBNN 2400 390 XN AVSS 0.4f ""
    }

    note 2600 -120 "Estimated wire load"
    set y -40
    foreach {node load} $wires {
        lassign $load farads why
        cap CW$node 2600 $y $node AVSS $farads $why
        incr y 110
    }
    save xschem/$cell.sch
}

# ----------------------------------------------------------------------------
# Fine comparator
# ----------------------------------------------------------------------------

comparator biafad_sa "StrongARM comparator with SR output latch" {
    MINP  {nfet_01v8 60   0.5  12 "WL 30 um2, pair offset sigma 0.87 mV"}
    MINN  {nfet_01v8 60   0.5  12 ""}
    MTAIL {nfet_01v8 24   0.15 6  "tail to AVSS in 60 ps"}
    MRT   {pfet_01v8 8    0.18 2  "pair off in reset, tail never floats"}
    MRXP  {pfet_01v8 3    0.18 1  "reset kick gone before the hold phase"}
    MRXN  {pfet_01v8 3    0.18 1  ""}
    MRLP  {pfet_01v8 3    0.18 1  "reset kick gone before the hold phase"}
    MRLN  {pfet_01v8 3    0.18 1  ""}
    MNP   {nfet_01v8 12   0.2  2  "WL 2.4 um2, 0.5 mV referred at 1.2 V"}
    MNN   {nfet_01v8 12   0.2  2  ""}
    MLP   {pfet_01v8 2    0.15 1  "latch PMOS, little referred offset"}
    MLN   {pfet_01v8 2    0.15 1  ""}
    MISP  {pfet_01v8 4    0.18 1  "trips below the common-mode dip"}
    MISN  {nfet_01v8 2    0.15 1  ""}
    MIRP  {pfet_01v8 4    0.18 1  ""}
    MIRN  {nfet_01v8 2    0.15 1  ""}
    MQP1  {pfet_01v8 4    0.18 1  "SR latch, Q within 70 ps of DONE"}
    MQP2  {pfet_01v8 4    0.18 1  ""}
    MQN1  {nfet_01v8 2.5  0.15 1  ""}
    MQN2  {nfet_01v8 0.5  0.15 1  "keeper"}
    MBP1  {pfet_01v8 4    0.18 1  ""}
    MBP2  {pfet_01v8 4    0.18 1  ""}
    MBN1  {nfet_01v8 2.5  0.15 1  ""}
    MBN2  {nfet_01v8 0.5  0.15 1  "keeper"}
    MDP1  {pfet_01v8 2    0.18 1  "DONE is S or R"}
    MDP2  {pfet_01v8 2    0.18 1  ""}
    MDN1  {nfet_01v8 1.5  0.15 1  ""}
    MDN2  {nfet_01v8 1.5  0.15 1  ""}
    MDOP  {pfet_01v8 4    0.18 1  "drives the decided tree wire"}
    MDON  {nfet_01v8 1.5  0.15 1  ""}
} {
    LP    {2f   "wire estimate"}
    LN    {2f   ""}
    XP    {3f   "wire estimate, wide pair"}
    XN    {3f   ""}
    TAIL  {4f   "wire estimate, wide pair"}
    S     {1f   "wire estimate"}
    R     {1f   ""}
    QM    {0.3f ""}
    QBM   {0.3f ""}
    DM    {0.3f ""}
    DONEB {1f   ""}
    Q     {2f   ""}
    QB    {2f   ""}
} 4.9 3

# ----------------------------------------------------------------------------
# Coarse comparator
# ----------------------------------------------------------------------------

comparator biafad_sac "Low-power coarse StrongARM with SR latch" {
    MINP  {nfet_01v8_lvt 8    0.4  1 "offset sigma 5.8 mV, small input load"}
    MINN  {nfet_01v8_lvt 8    0.4  1 ""}
    MTAIL {nfet_01v8     3    0.18 1 "Q within 0.9 ns at ss, 3.9 mV"}
    MRT   {pfet_01v8     0.42 0.18 1 "pair off in reset, no memory"}
    MRXP  {pfet_01v8     0.42 0.18 1 "minimum size, 5 ns reset"}
    MRXN  {pfet_01v8     0.42 0.18 1 ""}
    MRLP  {pfet_01v8     0.42 0.18 1 "minimum size, 5 ns reset"}
    MRLN  {pfet_01v8     0.42 0.18 1 ""}
    MNP   {nfet_01v8     1.5  0.3  1 "latch NMOS, L 0.3 for matching"}
    MNN   {nfet_01v8     1.5  0.3  1 ""}
    MLP   {pfet_01v8     1    0.3  1 "latch PMOS, light load"}
    MLN   {pfet_01v8     1    0.3  1 ""}
    MISP  {pfet_01v8     1    0.18 1 "low trip, ignores common-mode dip"}
    MISN  {nfet_01v8     0.5  0.15 1 ""}
    MIRP  {pfet_01v8     1    0.18 1 ""}
    MIRN  {nfet_01v8     0.5  0.15 1 ""}
    MQP1  {pfet_01v8     2    0.18 1 "SR latch, light load"}
    MQP2  {pfet_01v8     2    0.18 1 ""}
    MQN1  {nfet_01v8     0.84 0.15 1 ""}
    MQN2  {nfet_01v8     0.42 0.15 1 ""}
    MBP1  {pfet_01v8     2    0.18 1 ""}
    MBP2  {pfet_01v8     2    0.18 1 ""}
    MBN1  {nfet_01v8     0.84 0.15 1 ""}
    MBN2  {nfet_01v8     0.42 0.15 1 ""}
    MDP1  {pfet_01v8     1    0.18 1 "DONE is S or R"}
    MDP2  {pfet_01v8     1    0.18 1 ""}
    MDN1  {nfet_01v8     0.42 0.15 1 ""}
    MDN2  {nfet_01v8     0.42 0.15 1 ""}
    MDOP  {pfet_01v8     1    0.18 1 "drives the decided tree wire"}
    MDON  {nfet_01v8     0.5  0.15 1 ""}
} {
    LP    {1.5f "wire estimate"}
    LN    {1.5f ""}
    XP    {1f   "wire estimate, small pair"}
    XN    {1f   ""}
    TAIL  {1f   ""}
    S     {1f   ""}
    R     {1f   ""}
    QM    {0.3f ""}
    QBM   {0.3f ""}
    DM    {0.3f ""}
    DONEB {1f   ""}
    Q     {2f   ""}
    QB    {2f   ""}
}
