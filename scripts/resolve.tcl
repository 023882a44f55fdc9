# ============================================================================
# resolve.tcl   comparator delay from the CLK rise to its toggle
# ============================================================================

source [file join [file dirname [info script]] measure.tcl]

namespace eval resolve {}

# first rising crossing of level at or after from, or ""
proc resolve::rise {times values level from} {
    set last ""
    set t0 ""
    foreach t $times v $values {
        if {$t < $from} {
            set last $v
            set t0 $t
            continue
        }
        if {$last ne "" && $last < $level && $v >= $level} {
            return [expr {$t0 + ($t - $t0) * ($level - $last) / ($v - $last)}]
        }
        set last $v
        set t0 $t
    }
    return ""
}

# The delay runs from the first CLK rise in [from, from + period) to the last
# crossing of the output into the wanted state (1 high, 0 low) before the
# next rise. An output already in that state at the CLK rise, or out of it
# at the next rise, has not toggled and counts as the full period.
proc resolve::delay {times clock output from period level want} {
    if {$want ni {0 1}} { error "wanted state '$want' is neither 0 nor 1" }
    set n [llength $times]
    if {$n < 2 || [llength $clock] != $n || [llength $output] != $n} {
        error "times, CLK and output differ in length or are empty"
    }
    set previous ""
    foreach t $times {
        if {![string is double -strict $t]} { error "time '$t' is not a number" }
        if {$previous ne "" && $t <= $previous} { error "times do not increase at $t" }
        set previous $t
    }
    foreach v [concat $clock $output] {
        if {![string is double -strict $v]} { error "value '$v' is not a number" }
    }

    set start [rise $times $clock $level $from]
    if {$start eq "" || $start >= $from + $period} {
        error "no CLK rise between $from and [expr {$from + $period}]"
    }
    set end [expr {$start + $period}]
    if {$end > [lindex $times end]} { error "the data end before [format %.4g $end]" }

    set before [measure::at $times $output $start]
    set after [measure::at $times $output $end]
    set high_before [expr {$before > $level}]
    set high_after [expr {$after > $level}]
    if {$high_before == $want || $high_after != $want} { return $period }

    # last crossing into the wanted state inside the window
    set found ""
    set t0 ""
    set v0 ""
    foreach t $times v $output {
        if {$t0 ne "" && $t > $start && $t0 < $end} {
            set into [expr {$want ? ($v0 <= $level && $v > $level) : ($v0 >= $level && $v < $level)}]
            if {$into} {
                set found [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
            }
        }
        set t0 $t
        set v0 $v
    }
    if {$found eq "" || $found < $start || $found > $end} { return $period }
    return [expr {$found - $start}]
}
