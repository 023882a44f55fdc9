# ============================================================================
# switches.tcl   writes the plate booster and hold switch schematics
# ============================================================================
# usage: tclsh scripts/gen/switches.tcl   (from the project root)
# The schematics it writes are the sources of these cells; edit this file and
# run it again rather than editing them.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts gen schematic.tcl]

proc ports {list} {
    set x -400
    foreach {kind net} $list { pin $kind $x -300 $net; incr x 60 }
}

proc inverter {name x y in out wn wp {why ""} {ptype pfet_01v8}} {
    fet nfet_01v8 ${name}N $x              $y $out $in AVSS AVSS $wn 0.15 $why
    fet $ptype    ${name}P [expr {$x+400}] $y $out $in AVDD AVDD $wp 0.15 $why
}

# ---------------------------------------------------------------- boost
hdr "biafad_boost.sch   plate-switch gate booster" scripts/gen/switches.tcl
ports {iopin TAP opin GATE ipin PS iopin AVDD iopin AVSS}

note 0 -180 "booster capacitor"
mim CB    0    -100 top bot  13.9 13.9 "385 fF for ten plate switches"
cap CBP   400  -100 bot AVSS 8f        "estimate, MIM bottom plate 2%"
cap CTOP  800  -100 top AVSS 3f        "estimate, n-well and wire"
cap CWBOT 1200 -100 bot AVDD 4f        "estimate, isolated p-well junction"

note 0 60 "bottom plate, tap in track and reset in hold"
fet nfet_01v8_lvt MBTN  0    140  TAP  psn  bot  bot  4    0.15 "low taps, opens before gate falls"
fet pfet_01v8     MBTP  400  140  TAP  tgp  bot  AVDD 3    0.15 "high taps, opens before gate falls"
fet nfet_01v8     MBOT  800  140  bot  psd  AVSS AVSS 8    0.15 "holds plate until gate rises"

note 0 300 "top plate, recharge in hold and gate drive in track"
fet pfet_01v8     MCHG  0    380  AVDD GATE top  top  1    0.15 "recharge within hold"
fet pfet_01v8_hvt MTOP  400  380  GATE x    top  top  6    0.15 "gate rise 0.2 ns, HVT: off in power-down"
fet nfet_01v8     MXS   800  380  x    psn  bot  bot  1.5  0.15 "turns top switch on early"
fet nfet_01v8     MX    1200 380  x    GATE bot  bot  0.42 0.15 "holds top switch on"
fet pfet_01v8     MXP   0    540  x    psn  AVDD AVDD 0.42 0.15 "top switch off in hold"

note 0 700 "gate discharge"
fet nfet_01v8     MCAS  0    780  GATE AVDD mid  mid  8    0.15 "own well, limits drop"
fet nfet_01v8     MOFF  400  780  mid  psd  AVSS AVSS 8    0.15 "turn-off 0.18 ns at ss"
fet pfet_01v8_hvt MKEEP 800  780  mid  psd  AVDD AVDD 1    0.15 "releases gate at track start, HVT"
cap CWMID 1200 780 mid AVDD 3f "estimate, isolated p-well junction"

note 0 940 "clock chain"
inverter MI1 0   1020 PS  psb 0.6 1.2 "PS load under 5 fF"
inverter MI2 800 1020 psb psn 1   2   "fan-out 3, HVT: off in power-down" pfet_01v8_hvt
inverter MI3 0   1180 psn psd 3   6   "drives gate discharge"
fet nfet_01v8     MNA1  800  1180 tgp  psn  na   AVSS 0.84 0.15 "PS input at the bottom"
fet nfet_01v8     MNA2  1200 1180 na   PS   AVSS AVSS 0.84 0.15 "PS input at the bottom"
fet pfet_01v8     MNA3  0    1340 tgp  PS   AVDD AVDD 0.42 0.15 "PS load under 5 fF"
fet pfet_01v8     MNA4  400  1340 tgp  psn  AVDD AVDD 0.42 0.15 "minimum"
save xschem/biafad_boost.sch

# ---------------------------------------------------------------- hold
hdr "biafad_hold.sch   hold switch joining the top-plate nodes" scripts/gen/switches.tcl
ports {iopin A iopin B ipin HLD ipin HLDB iopin AVDD iopin AVSS}

# A standard-threshold device at L 0.15 carries less than a third of the
# channel charge of an LVT one at its minimum L 0.35, and that charge is
# taken from the top plates' common mode when it closes.
fetn pfet_01v8 MP 0 100 B HLDB A AVDD 100 0.15 10 "Ron 60 ohm at 1.2 V, ss cold"
fet nfet_01v8 MN 400 100 B HLD A AVSS 4 0.15 "helps at fast, high supply"
save xschem/biafad_hold.sch
