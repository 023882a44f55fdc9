#!/usr/bin/env tclsh
# ============================================================================
# overdrive.tcl   codes read beyond the range ends
# ============================================================================
# usage: tclsh scripts/overdrive.tcl FILE PERIOD FIRST SIGNS
#   SIGNS  one letter a conversion: l (below the range, reads 0) or h (63)

source [file join [file dirname [info script]] codes.tcl]

namespace eval overdrive {}

proc overdrive::wrong {codes signs} {
    if {[llength $codes] != [string length $signs]} {
        error "[llength $codes] codes for [string length $signs] inputs"
    }
    set wrong 0
    foreach code $codes sign [split $signs ""] {
        switch -- $sign {
            l { if {$code != 0} { incr wrong } }
            h { if {$code != 63} { incr wrong } }
            default { error "input sign '$sign' is neither l nor h" }
        }
    }
    return $wrong
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh overdrive.tcl FILE PERIOD FIRST SIGNS"
        exit 2
    }
    lassign $argv path period first signs
    if {[catch {
        set codes [codes::read $path $period $first [string length $signs]]
        measure::print wrong_codes [overdrive::wrong $codes $signs]
        puts "# codes: $codes"
    } message]} {
        puts stderr "overdrive: $message"
        exit 1
    }
}
