#!/usr/bin/env tclsh
# ============================================================================
# test_parse.tcl   Tests of the encoder bench transcript reader
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches encoder.tcl]

proc transcript {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test parse-pass {a clean transcript gives zero counts} -body {
    encoder::parse [transcript encoder_pass.log]
} -result {failures 0 unknown_outputs 0}

test parse-failing {failures add over groups, unknowns come from the reset line} -body {
    encoder::parse [transcript encoder_failing.log]
} -result {failures 50 unknown_outputs 3}

# ----------------------------------------------------------------------------
# Transcripts that must fail
# ----------------------------------------------------------------------------

foreach {name case pattern} {
    truncated      encoder_truncated.log      "did not reach its end"
    garbled        encoder_garbled.log        "line not understood"
    no-reset       encoder_no_reset.log       "reset test did not report"
    repeated-group encoder_repeated_group.log "unexpected group line"
    empty-group    encoder_empty_group.log    "ran no vectors"
    after-end      encoder_after_end.log      "after the end"
} {
    test parse-$name "$case is refused" -body {
        encoder::parse [transcript $case]
    } -returnCodes error -match glob -result "*$pattern*"
}

test parse-empty {an empty transcript is refused} -body {
    encoder::parse ""
} -returnCodes error -match glob -result "*did not reach its end*"

# ----------------------------------------------------------------------------
# A bench that cannot run
# ----------------------------------------------------------------------------

test simulate-missing-source {a missing source stops the run} -setup {
    set folder [file join [temporaryDirectory] encoder_missing]
} -body {
    encoder::simulate $folder [list [file join $root rtl no_such_encoder.sv]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result "iverilog failed*"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
