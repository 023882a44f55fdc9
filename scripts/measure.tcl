# ============================================================================
# measure.tcl   waveform and code measurements for the benches
# ============================================================================

namespace eval measure {}

# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

# wrdata writes x y pairs per vector; returns {x y1 y2 ...} columns
proc measure::read_wrdata {path count} {
    if {![file exists $path]} {
        error "measure: no data file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    for {set i 0} {$i <= $count} {incr i} { set column($i) {} }
    set rows 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            error "measure: $path: expected [expr {2 * $count}] numbers, got '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "measure: $path: not a number '$word'"
            }
        }
        lappend column(0) [lindex $words 0]
        for {set i 1} {$i <= $count} {incr i} {
            lappend column($i) [lindex $words [expr {2 * $i - 1}]]
        }
        incr rows
    }
    if {$rows < 2} {
        error "measure: $path holds fewer than two rows"
    }
    set columns {}
    for {set i 0} {$i <= $count} {incr i} { lappend columns $column($i) }
    return $columns
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# zero crossings of y(x) by linear interpolation, as {x direction} pairs
proc measure::crossings {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "measure: crossings needs two equal lists of two or more values"
    }
    set found {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {($y0 < 0 && $y >= 0) || ($y0 > 0 && $y <= 0)} {
            if {$y == 0} {
                set at $x
            } else {
                set at [expr {$x0 + ($x - $x0) * $y0 / ($y0 - $y)}]
            }
            lappend found [list $at [expr {$y > $y0 ? 1 : -1}]]
        }
        set x0 $x
        set y0 $y
    }
    return $found
}

# value of y(x) at x by linear interpolation; x must lie inside the data
proc measure::at {xs ys x} {
    set n [llength $xs]
    if {$n < 2 || $x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $x lies outside the data"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $xs $mid] <= $x} { set low $mid } else { set high $mid }
    }
    set xa [lindex $xs $low]
    set xb [lindex $xs $high]
    set ya [lindex $ys $low]
    set yb [lindex $ys $high]
    if {$xb == $xa} { return $yb }
    return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
}

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# two's complement bits (LSB first, as logic levels) to an offset code 0..63
proc measure::code {levels threshold} {
    set value 0
    set weight 1
    foreach level $levels {
        if {$level > $threshold} { incr value $weight }
        set weight [expr {$weight * 2}]
    }
    set top [expr {$weight / 2}]
    return [expr {$value ^ $top}]
}

# codes of 0..top absent from the list
proc measure::missing {codes top} {
    set seen [dict create]
    foreach c $codes { dict set seen $c 1 }
    set absent {}
    for {set c 0} {$c <= $top} {incr c} {
        if {![dict exists $seen $c]} { lappend absent $c }
    }
    return $absent
}

# steps between successive codes that are neither 0 nor +1
proc measure::bad_steps {codes} {
    set bad 0
    set last [lindex $codes 0]
    foreach c [lrange $codes 1 end] {
        set step [expr {$c - $last}]
        if {$step != 0 && $step != 1} { incr bad }
        set last $c
    }
    return $bad
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# residuals of y against its least-squares line over x
proc measure::line_residuals {xs ys} {
    set n [llength $xs]
    if {$n < 3 || $n != [llength $ys]} {
        error "measure: a line fit needs three or more points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set out {}
    foreach x $xs y $ys { lappend out [expr {$y - $offset - $slope * $x}] }
    return $out
}

proc measure::rms {values} {
    if {[llength $values] == 0} { error "measure: rms of nothing" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v * $v}] }
    return [expr {sqrt($sum / [llength $values])}]
}

# largest magnitude, with its index
proc measure::worst {values} {
    if {[llength $values] == 0} { error "measure: worst of nothing" }
    set best 0
    set index 0
    set i 0
    foreach v $values {
        if {abs($v) > abs([lindex $values $best])} { set best $i }
        incr i
    }
    return [list [lindex $values $best] $best]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc measure::print {name value} {
    if {![string is double -strict $value] || $value ne $value} {
        error "measure: $name has no value"
    }
    puts [format "%s = %.6g" $name $value]
}
