#!/usr/bin/env tclsh
# ============================================================================
# results.tcl   README results table from a signoff run
# ============================================================================
# usage: tclsh scripts/results.tcl TABLE CONFIG...
#   TABLE   spec/table.md of a signoff run
#   CONFIG  the limits file, then the configuration, in that order
# Prints the rows of TABLE as markdown with each row's name in front. The
# row names come from the [[spec]] entries of the configuration files, in
# the order in which signoff lists them.

proc spec_names {paths} {
    set names {}
    foreach path $paths {
        set in [open $path]
        set text [read $in]
        close $in
        set inside 0
        foreach line [split $text \n] {
            if {[regexp {^\s*\[\[(\w+)\]\]} $line -> kind]} {
                set inside [expr {$kind eq "spec"}]
                continue
            }
            if {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                lappend names $name
                set inside 0
            }
        }
    }
    return $names
}

proc table_rows {path} {
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[llength $lines] < 3 || ![string match "| Row |*" [lindex $lines 0]]} {
        error "$path: not a signoff spec table"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [lrange [split $line |] 1 end-1]
        if {[llength $cells] != 8} { error "$path: unreadable row: $line" }
        lappend rows [lmap cell $cells {string trim $cell}]
    }
    return $rows
}

proc main {argv} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/results.tcl TABLE CONFIG..."
        exit 2
    }
    set rows [table_rows [lindex $argv 0]]
    set names [spec_names [lrange $argv 1 end]]
    if {[llength $rows] != [llength $names]} {
        error "[llength $rows] table rows against [llength $names] spec names"
    }
    puts "| Row | Figure | Limit | Worst | Unit | Corner | Status |"
    puts "|---|---|---|---|---|---|---|"
    foreach name $names row $rows {
        lassign $row about limit worst unit where least greatest status
        if {$worst eq ""} { set worst "-" }
        if {$where eq ""} { set where "-" }
        puts "| $name | $about | $limit | $worst | $unit | $where | $status |"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "results: $message"
    exit 1
}
