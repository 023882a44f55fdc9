#!/usr/bin/env tclsh
# ============================================================================
# merge_fingers.tcl   parallel MOS fingers of an extraction as one device
# ============================================================================
# usage: tclsh scripts/merge_fingers.tcl IN OUT
#
# Magic writes one device a finger. Fingers with the same drain and source
# nets (either way round), gate, bulk, model and length become one device of
# their summed width, junction areas and perimeters, with nf fingers, so that
# each finger keeps its width for the model's bins and the mismatch draw
# scales with the whole width, as for separate fingers. Capacitors,
# resistors and every net are left as they are.

namespace eval merge {}

# continuation lines joined to their first line
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} { error "continuation before any line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# name d g s b model params, or "" for a line that is not a MOS device
proc merge::parse_mos {line} {
    if {![regexp {^[Xx]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet\S*)} $line -> model]} {
        return ""
    }
    set fields [regexp -all -inline {\S+} $line]
    lassign $fields name d g s b
    set params {}
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z]+)=([-+0-9.eE]+)$} $field -> key value] || ![string is double -strict $value]} {
            error "unparsed parameter '$field' of $name"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} { error "$name has no $key" }
    }
    foreach key [dict keys $params] {
        if {$key ni {w l ad as pd ps nf}} { error "$name has '$key', which is not merged" }
    }
    if {![dict exists $params nf]} { dict set params nf 1 }
    return [list $name $d $g $s $b $model $params]
}

# one subcircuit's merged devices, in the order first seen (a dict keeps it)
proc merge::device_lines {devices} {
    set lines {}
    set index 0
    dict for {key p} $devices {
        lassign $key d g s b model length
        lappend lines [format "XMF%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
            $index $d $g $s $b $model [dict get $p ad] [dict get $p pd] [dict get $p as] [dict get $p ps] \
            [dict get $p w] $length [dict get $p nf]]
        incr index
    }
    return $lines
}

proc merge::netlist {text} {
    set out {}
    set devices {}
    set inside 0
    set subckts 0
    set names {}
    foreach line [merge::logical_lines $text] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            if {$inside} { error "subcircuit inside a subcircuit" }
            set inside 1
            incr subckts
            lappend out $line
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {!$inside} { error ".ends without .subckt" }
            lappend out {*}[merge::device_lines $devices] $line
            set devices {}
            set inside 0
            continue
        }
        set device [merge::parse_mos $line]
        if {$device eq ""} {
            if {[regexp {^([Xx]\S*)} $line -> name]} { lappend names [string tolower $name] }
            lappend out $line
            continue
        }
        if {!$inside} { error "device outside a subcircuit: [lindex $device 0]" }
        lassign $device name d g s b model params
        if {[string compare $d $s] > 0} {
            lassign [list $s $d] d s
            set params [dict merge $params [dict create ad [dict get $params as] pd [dict get $params ps] \
                as [dict get $params ad] ps [dict get $params pd]]]
        }
        set key [list $d $g $s $b $model [dict get $params l]]
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create w 0 ad 0 pd 0 as 0 ps 0 nf 0]
        }
        set sum [dict get $devices $key]
        foreach field {w ad pd as ps nf} {
            dict set sum $field [expr {[dict get $sum $field] + [dict get $params $field]}]
        }
        dict set devices $key $sum
    }
    if {$inside} { error "subcircuit without .ends" }
    if {!$subckts} { error "no subcircuit" }
    foreach name $names {
        if {[string match xmf* $name]} { error "instance name $name collides with the merged names" }
    }
    return [join $out \n]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl IN OUT"
        exit 2
    }
    lassign $argv in out
    set f [open $in]
    set text [read $f]
    close $f
    if {[catch {merge::netlist $text} merged]} {
        puts stderr "merge_fingers: $in: $merged"
        exit 1
    }
    set f [open $out w]
    puts $f "* [file tail $out]: written by scripts/merge_fingers.tcl from [file tail $in]"
    puts $f $merged
    close $f
}
