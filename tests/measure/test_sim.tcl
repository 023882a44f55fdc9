# ============================================================================
# test_sim.tcl   parsing of ngspice output in the command benches
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tests lib.tcl]
source [file join $root scripts sim.tcl]

# two measures on successive lines, one with trailing words
set log "up0                 =  -1.333970e-04\ndown0               =  -1.564232e-04\nd3 = 1.25e-09 targ= 5.3e-08 trig= 5.2e-08\nnot a value line\n"
set values [sim::values $log]
check "both lines read" {[dict exists $values up0] && [dict exists $values down0]}
check "value kept exactly" {[dict get $values down0] == -1.564232e-04}
check "trailing words ignored" {[dict get $values d3] == 1.25e-09}
check "text line ignored" {![dict exists $values not]}

# a failed measure leaves no value
set values [sim::values "x = failed\ny = 2\n"]
check "failed measure has no value" {![dict exists $values x] && [dict get $values y] == 2}

# error lines: a measure with no event passes only where failures are read
set empty "d1 = failed\nError: measure  d1  trig(TARG) : out of interval\n"
check "empty measure tolerated when read" {[llength [sim::bad_lines $empty 1]] == 0}
check "empty measure fails otherwise" {[llength [sim::bad_lines $empty 0]] == 1}
set vector "Error: no such vector xadc.vcm\nError: measure  d1  trig(TARG) : out of interval\n"
check "other errors still fail" {[sim::bad_lines $vector 1] eq {{Error: no such vector xadc.vcm}}}
check "clean log has none" {[llength [sim::bad_lines "d1 = 1e-9\nNote: done\n" 0]] == 0}

finish
