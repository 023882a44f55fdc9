# ============================================================================
# bootsw.tcl   writes the bootstrapped input switch schematic
# ============================================================================
# usage: tclsh scripts/gen/bootsw.tcl   (from the project root)
# The schematic is written from here; edit this file and run it again.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts gen schematic.tcl]

hdr "biafad_bootsw.sch   bootstrapped NMOS input switch" scripts/gen/bootsw.tcl
set x -400
foreach {k net} {iopin VIN iopin VOUT ipin TRK iopin AVDD iopin AVSS} {
    pin $k $x -300 $net; incr x 150
}
note -400 -240 "PFETs are drawn at L 0.18, because at 0.15 one leaks 44 nA/um at ff and 85 C."
note -400 -220 "Sizes keep every device within 2.1 V across its terminals at ff, 1.98 V (samp_stress)."

# switch and bootstrap capacitor
fetn nfet_01v8 MSW -300 -150 VOUT gate VIN bot 160 0.15 16 "6.6 ohm at ss hot, tau 0.57 ns"
mim CB 150 -150 top bot 50 50 "5 pF, gate at 0.9 of AVDD"
cap CBP 600 -150 bot AVSS 100f "estimate, MIM bottom plate 2%"
cap CTOP 1050 -150 top AVSS 25f "estimate, n-wells and wire"
cap CGATE 1500 -150 gate AVSS 20f "estimate, gate wire"
cap CWBOT 1950 -150 bot AVDD 60f "estimate, isolated p-well junction"

# bottom plate
fetn nfet_01v8_lvt MBOT -300 100 bot trkb AVSS AVSS 24 0.15 4 "pulls plate and gate down at turn-off"
fet nfet_01v8 MINS 150 100 VIN TRK bot bot 6 0.15 "holds plate up as the gate draws charge"
fet nfet_01v8 MIN 600 100 VIN gate bot bot 5 0.15 "follows input in track"

# top plate
fet pfet_01v8 MCHG -300 350 AVDD gate top top 12 0.18 "recharge within hold"
fetn pfet_01v8 MTOP 150 350 gate x top top 24 0.18 4 "switch on 0.2 ns after TRK rises"
fet nfet_01v8 MXS 600 350 x TRK bot bot 2 0.15 "turns top switch on"
fet nfet_01v8 MX 1050 350 x gate bot bot 3 0.15 "holds top switch on until gate falls"
fet pfet_01v8 MXP 1500 350 x TRK AVDD AVDD 4 0.18 "top switch off in hold"
cap CWX 1950 350 x AVSS 3f "estimate, wire"

# gate discharge
fetn nfet_01v8_lvt MCAS -300 600 gate AVDD mid mid 32 0.15 8 "own well, keeps MOFF under AVDD"
fetn nfet_01v8_lvt MOFF 150 600 mid trkb AVSS AVSS 16 0.15 2 "turn-off 96 ps at tt, 128 ps at ss hot"
fet pfet_01v8 MKEEP 600 600 mid trkb AVDD AVDD 0.5 0.18 "cascode source at AVDD in track"
cap CWMID 1050 600 mid AVDD 15f "estimate, isolated p-well junction"

# track clock
fet nfet_01v8 MTKN -300 850 trkb TRK AVSS AVSS 4 0.15 "TRK load 50 fF"
fet pfet_01v8 MTKP 150 850 trkb TRK AVDD AVDD 28 0.18 "fast rise starts the turn-off"
cap CWTRKB 600 850 trkb AVSS 8f "estimate, wire to MBOT and MOFF"

save xschem/biafad_bootsw.sch
