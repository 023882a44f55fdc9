#!/usr/bin/env tclsh
# ============================================================================
# encoder.tcl   Encoder RTL bench in Icarus, failures and unknown outputs
# ============================================================================

namespace eval encoder {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable groups {reset_value code_centres range_sweep coarse_displaced random_offsets fine_bubbles clock_gating}
}

# ----------------------------------------------------------------------------
# Transcript
# ----------------------------------------------------------------------------

# Every line must be one of the bench's own, every group must report once
# with vectors, and the transcript must end with the bench's last line.
proc encoder::parse {transcript} {
    variable groups
    set seen     [dict create]
    set failures 0
    set unknown  {}
    set ended    0
    set number   {(0|[1-9][0-9]*)}

    foreach line [split [string trimright $transcript \n] \n] {
        if {$ended} {
            error "line after the end of the bench: $line"
        }
        if {[regexp "^group (\\w+) vectors $number failures $number\$" $line -> name vectors count]} {
            if {$name ni $groups || [dict exists $seen $name]} {
                error "unexpected group line: $line"
            }
            if {$vectors == 0} {
                error "group $name ran no vectors"
            }
            dict set seen $name $count
            incr failures $count
        } elseif {[regexp "^reset cycles $number unknown $number\$" $line -> cycles count]} {
            if {$unknown ne "" || $cycles == 0} {
                error "unexpected reset line: $line"
            }
            set unknown $count
        } elseif {[regexp {^mismatch (\w+) \S} $line -> name]} {
            if {$name ni $groups} {
                error "mismatch in an unknown group: $line"
            }
        } elseif {$line eq "end of bench"} {
            set ended 1
        } else {
            error "line not understood: $line"
        }
    }

    if {!$ended} {
        error "the bench did not reach its end"
    }
    foreach name $groups {
        if {![dict exists $seen $name]} {
            error "group $name did not report"
        }
    }
    if {$unknown eq ""} {
        error "the reset test did not report"
    }
    return [dict create failures $failures unknown_outputs $unknown]
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

proc encoder::run_tool {log args} {
    set status [catch {exec {*}$args 2>@1} output]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        error "[lindex $args 0] failed:\n$output"
    }
    return $output
}

proc encoder::simulate {folder sources} {
    file mkdir $folder
    set program [file join $folder encoder_tb.vvp]
    file delete $program
    run_tool [file join $folder iverilog.log] \
        iverilog -g2012 -Wall -Wno-timescale -s encoder_tb -o $program {*}$sources
    return [run_tool [file join $folder vvp.log] vvp -n $program]
}

proc encoder::sources {} {
    variable root
    set benches [lsort [glob -nocomplain -directory [file join $root benches encoder] *.sv]]
    if {![llength $benches]} {
        error "no bench sources in benches/encoder"
    }
    return [list [file join $root rtl biafad_enc.sv] {*}$benches]
}

proc encoder::main {} {
    variable root
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file join $env(SIGNOFF_DIR) encoder]
    } else {
        set folder [file join $root build encoder]
    }

    if {[catch {
        set transcript [simulate $folder [sources]]
        set figures [parse $transcript]
    } message]} {
        puts stderr "encoder.tcl: $message"
        exit 1
    }

    puts $transcript
    puts "failures = [dict get $figures failures]"
    puts "unknown_outputs = [dict get $figures unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    encoder::main
}
