#!/usr/bin/env tclsh
# ============================================================================
# crossed.tcl   block benches at crossed process corners
# ============================================================================
# usage: tclsh scripts/crossed.tcl ?run|table? ?CORNER...?
# run (the default) simulates every bench of the named corners, or of all,
# then writes build/crossed/results.txt; table only rewrites that file.

source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval crossed {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable build  [file join $root build crossed]
    variable slots  2

    # name          process vdd   temp res  cap  reference
    variable corners {
        tt              tt      1.8   27   nom  nom  {}
        ss_cold         ss      1.62  -40  high high {}
        ss_hot          ss      1.62  85   high high {}
        ff_hot          ff      1.98  85   low  low  {}
        ss_fastrc_cold  ss      1.62  -40  low  low  ss_cold
        ss_fastrc_hot   ss      1.62  85   low  low  ss_hot
        ff_slowrc_hot   ff      1.62  85   high high ff_hot
        ff_slowrc_cold  ff      1.62  -40  high high ff_hot
        sf_cold         sf      1.62  -40  nom  nom  ss_cold
        sf_hot          sf      1.62  85   nom  nom  ss_hot
        fs_cold         fs      1.62  -40  nom  nom  ss_cold
        fs_hot          fs      1.62  85   nom  nom  ss_hot
        ss_hv_cold      ss      1.98  -40  high high ss_cold
    }

    # name          deck                      corners                post
    variable benches {
        sa_speed        benches/sa_speed.sp       {}                     {}
        sa_offset       benches/sa_offset.sp      {}                     {}
        sac_speed       benches/sac_speed.sp      {}                     {}
        samp_bootsw     benches/samp_bootsw.sp    {}                     {}
        samp_boost      benches/samp_boost.sp     {}                     {}
        samp_hold       benches/samp_hold.sp      {}                     {}
        samp_stress     benches/samp_stress.sp    {}                     {}
        clkgen_phases   benches/clkgen_phases.sp  {}                     {}
        fold_dc         benches/fold_dc.sp        {}                     {scripts/fold_dc.tcl fold_dc.txt}
        pd              benches/pd.sp             {ff_hot ff_slowrc_hot} {}
    }

    # figures printed by the post scripts
    variable prints {
        scripts/fold_dc.tcl {crossings worst_error_lsb min_slope_mv}
    }

    # bench        figure           test  limit  what a miss means
    variable checks {
        sa_speed       od_ns            max   1.5    {2.5 mV decision after the maximum delay (R23)}
        sa_speed       glitch_mv        max   500    {a held decision flips}
        sa_offset      offset_lo_mv     abs   0.9    {systematic offset above the 0.9 mV sigma budget}
        sa_offset      offset_mv        abs   0.9    {systematic offset above the 0.9 mV sigma budget}
        sa_offset      offset_hi_mv     abs   0.9    {systematic offset above the 0.9 mV sigma budget}
        sac_speed      resolve_pos_ns   max   1.5    {coarse decision after the maximum delay}
        sac_speed      resolve_neg_ns   max   1.5    {coarse decision after the maximum delay}
        samp_bootsw    ron_max_ohm      max   10     {input switch above 10 ohm}
        samp_bootsw    tau_in_ns        max   0.6    {input time constant above 0.6 ns (R18)}
        samp_boost     boost_min_v      min   0.9    {plate switch gate less than 0.9 V above its tap}
        samp_hold      settle_ns        max   4.8    {top plates not equal within the 4.8 ns hold}
        samp_stress    vmax_v           max   2.1    {device voltage above 2.1 V (r11_stress)}
        clkgen_phases  track_ns         min   3.3    {tracking shorter than 3.3 ns}
        clkgen_phases  nonoverlap_ns    min   0      {track and hold phases overlap}
        clkgen_phases  track_start_ns   min   0      {tracking starts before the strobe}
        fold_dc        crossings        min   63     {fine-signal crossings lost (r1_crossings)}
        fold_dc        worst_error_lsb  max   0.5    {crossing error above 0.5 LSB (r1_error)}
        fold_dc        min_slope_mv     min   9.5    {fine-signal slope below 9.5 mV per LSB (r5_slope)}
        pd             supply_ua        max   2      {power-down current above 2 uA (pd_current)}
    }
}

# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

# continuous models of one corner, as signoff's own header includes them
proc crossed::header {process vdd temp res cap} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set rescap [string map {nom typical} "res_${res}__cap_${cap}"]
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice]
    set text "* $process, $vdd V, $temp C, res $res, cap $cap\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} { append text ".param $name=0\n" }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $name=1\n"
    }
    foreach file $files {
        set path [file join $lib $file]
        if {![file exists $path]} { error "no model file $path" }
        append text ".include $path\n"
    }
    append text ".option seed=1 klu xtrtol=7\n.temp $temp\n.param vdd=$vdd\n.param dvdd=$vdd\n"
    return $text
}

# ----------------------------------------------------------------------------
# Bench deck
# ----------------------------------------------------------------------------

# The deck's .lib call becomes the corner header, its supply parameters take
# the corner's value, and relative includes are made absolute (beside the
# deck first, then from the project root, as a hand run finds them).
proc crossed::deck {text deckdir header vdd} {
    variable root
    set out {}
    set libs 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$} $line]} {
            lappend out ".include $header"
            incr libs
            continue
        }
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> lead path]} {
            set path [string trim $path {"'}]
            if {[file pathtype $path] ne "absolute"} {
                set found ""
                foreach base [list $deckdir $root] {
                    if {[file exists [file join $base $path]]} {
                        set found [file normalize [file join $base $path]]
                        break
                    }
                }
                if {$found eq ""} { error "no file for .include $path" }
                set path $found
            }
            set line "$lead$path"
        }
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            regsub -all -nocase {\m(d?vdd)(\s*=\s*)[-+0-9.eE]+} $line "\\1\\2$vdd" line
        }
        lappend out $line
    }
    if {$libs != 1} { error "expected one sky130.lib.spice call, found $libs" }
    return [join $out \n]
}

# names the deck prints as name = value, from .meas, meas and echo lines
proc crossed::expected {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.?meas(?:ure)?\s+(?:tran|dc|ac|op)\s+([A-Za-z_]\w*)} $line -> name]
            || [regexp {^\s*echo\s+"([A-Za-z_]\w*)\s*=} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

# values of a run and its failures: ngspice errors, a failed or missing
# measure, a non-zero exit or a post script that found nothing
proc crossed::collect {log names status {post ""} {post_names {}}} {
    set failures {}
    if {$status ne "0"} { lappend failures "ngspice exit $status" }
    foreach line [sim::bad_lines $log 0] { lappend failures [string trim $line] }
    set printed [sim::values $log]
    set values [dict create]
    set missing {}
    foreach name $names {
        if {[dict exists $printed $name]} {
            dict set values $name [dict get $printed $name]
        } else {
            lappend missing $name
        }
    }
    if {[llength $post_names]} {
        set found [sim::values $post]
        foreach name $post_names {
            if {[dict exists $found $name]} {
                dict set values $name [dict get $found $name]
            } else {
                lappend missing $name
            }
        }
    }
    if {[llength $missing] > 4} {
        lappend failures "no value for [llength $missing] measures ([join [lrange $missing 0 3] {, }], ...)"
    } elseif {[llength $missing]} {
        lappend failures "no value for [join $missing {, }]"
    }
    if {![llength $names] && ![llength $post_names]} { lappend failures "no measure named" }
    return [list $values $failures]
}

# a figure against its limit; empty when it meets it
proc crossed::judge {value test limit} {
    switch -- $test {
        max { set ok [expr {$value <= $limit}] }
        min { set ok [expr {$value >= $limit}] }
        abs { set ok [expr {abs($value) <= $limit}] }
        default { error "unknown test $test" }
    }
    return [expr {$ok ? "" : "miss"}]
}

# ----------------------------------------------------------------------------
# Runs, two ngspice processes at a time
# ----------------------------------------------------------------------------

proc crossed::corner {name} {
    variable corners
    foreach {corner process vdd temp res cap reference} $corners {
        if {$corner eq $name} { return [list $process $vdd $temp $res $cap $reference] }
    }
    error "unknown corner $name"
}

proc crossed::bench {name} {
    variable benches
    foreach {bench deck only post} $benches {
        if {$bench eq $name} { return [list $deck $only $post] }
    }
    error "unknown bench $name"
}

proc crossed::jobs {wanted} {
    variable corners
    variable benches
    set jobs {}
    foreach {corner process vdd temp res cap reference} $corners {
        if {[llength $wanted] && $corner ni $wanted} continue
        foreach {bench deck only post} $benches {
            if {[llength $only] && $corner ni $only} continue
            lappend jobs [list $corner $bench]
        }
    }
    return $jobs
}

proc crossed::prepare {corner bench} {
    variable root
    variable build
    lassign [corner $corner] process vdd temp res cap
    set dir [file join $build $corner $bench]
    file delete -force $dir
    file mkdir $dir
    set header [file join $build $corner header.spice]
    set out [open $header w]
    puts -nonewline $out [header $process $vdd $temp $res $cap]
    close $out

    set deck [file join $root [lindex [bench $bench] 0]]
    set in [open $deck]
    set text [read $in]
    close $in
    set out [open [file join $dir run.sp] w]
    puts $out [deck $text [file dirname $deck] $header $vdd]
    close $out
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $out
    return $dir
}

proc crossed::start {corner bench} {
    variable running
    set dir [prepare $corner $bench]
    set script {cd "$1" && /usr/bin/time -f "%U %S %e" -o cpu.txt ngspice -b run.sp > run.log 2>&1; echo $? > status.txt}
    set channel [open |[list sh -c $script sh $dir] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list crossed::done $channel $corner $bench $dir]
    incr running
    puts "start $corner $bench"
}

proc crossed::done {channel corner bench dir} {
    variable running
    variable root
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    catch {close $channel}
    lassign [lindex [bench $bench] 2] script data
    if {$script ne ""} {
        catch {exec tclsh [file join $root $script] [file join $dir $data] > [file join $dir post.log] 2>@1}
    }
    incr running -1
    puts "done  $corner $bench"
}

proc crossed::run {jobs} {
    variable running 0
    variable slots
    foreach job $jobs {
        while {$running >= $slots} { vwait ::crossed::running }
        start {*}$job
    }
    while {$running > 0} { vwait ::crossed::running }
}

# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

proc crossed::slurp {path} {
    if {![file exists $path]} { return "" }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# values, failures and CPU seconds of one run folder
proc crossed::result {corner bench} {
    variable build
    set dir [file join $build $corner $bench]
    set names [expected [slurp [file join $dir run.sp]]]
    set status [string trim [slurp [file join $dir status.txt]]]
    if {$status eq ""} { set status "none (not run)" }
    variable prints
    set post_names {}
    set script [lindex [bench $bench] 2 0]
    if {$script ne ""} { set post_names [dict get $prints $script] }
    lassign [collect [slurp [file join $dir run.log]] $names $status \
        [slurp [file join $dir post.log]] $post_names] values failures
    set cpu ""
    set times [lindex [split [string trim [slurp [file join $dir cpu.txt]]] \n] end]
    if {[regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)$} $times -> user system]} {
        set cpu [format %.0f [expr {$user + $system}]]
    }
    return [list $values $failures $cpu]
}

proc crossed::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} { return unknown }
    if {![catch {exec git -C $root status --porcelain -- xschem spice benches scripts} dirty] && $dirty ne ""} {
        append hash " (modified)"
    }
    return $hash
}

proc crossed::table {} {
    variable build
    variable prints
    variable corners
    variable benches
    variable checks
    set names {}
    foreach {corner process vdd temp res cap reference} $corners {
        if {[file isdirectory [file join $build $corner]]} { lappend names $corner }
    }
    set lines {}
    lappend lines "Crossed-corner block benches (schematic), commit [commit], [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    lappend lines ""
    lappend lines [format "%-16s %-7s %-6s %-6s %-5s %-5s %s" corner process vdd temp res cap reference]
    foreach {corner process vdd temp res cap reference} $corners {
        if {$corner ni $names} continue
        if {$reference eq ""} { set reference "(locked)" }
        lappend lines [format "%-16s %-7s %-6s %-6s %-5s %-5s %s" $corner $process $vdd $temp $res $cap $reference]
    }

    # runs
    set failed {}
    set missed {}
    lappend lines "" [format "%-16s %-14s %8s  %s" corner bench cpu_s status]
    foreach corner $names {
        foreach {bench deck only post} $benches {
            if {![file isdirectory [file join $build $corner $bench]]} continue
            lassign [result $corner $bench] values failures cpu
            set result($corner,$bench) $values
            set status [expr {[llength $failures] ? "FAIL" : "ok"}]
            lappend lines [format "%-16s %-14s %8s  %s" $corner $bench $cpu $status]
            foreach failure $failures { lappend failed "$corner $bench: $failure" }
        }
    }

    # figures
    foreach {bench deck only post} $benches {
        set present {}
        foreach corner $names {
            if {[info exists result($corner,$bench)]} { lappend present $corner }
        }
        if {![llength $present]} continue
        lappend lines "" "$bench"
        set row [format "  %-22s" figure]
        foreach corner $present { append row [format " %15s" $corner] }
        lappend lines $row
        # figures with a unit; times and levels between measures are left out
        set figures {}
        set keep {}
        if {[lindex $post 0] ne ""} { set keep [dict get $prints [lindex $post 0]] }
        foreach corner $present {
            foreach name [dict keys $result($corner,$bench)] {
                if {$name in $figures} continue
                if {[regexp {_(ns|ps|mv|v|ohm|ua|na|ma|uw|ff|fc)$} $name] || $name in $keep} {
                    lappend figures $name
                }
            }
        }
        foreach name $figures {
            set row [format "  %-22s" $name]
            foreach corner $present {
                set value "-"
                if {[dict exists $result($corner,$bench) $name]} {
                    set value [format %.4g [dict get $result($corner,$bench) $name]]
                }
                append row [format " %15s" $value]
            }
            lappend lines $row
        }
    }

    # limits
    foreach {bench figure test limit meaning} $checks {
        foreach corner $names {
            if {![info exists result($corner,$bench)]} continue
            if {![dict exists $result($corner,$bench) $figure]} continue
            set value [dict get $result($corner,$bench) $figure]
            if {[judge $value $test $limit] ne ""} {
                lappend missed [format "%s %s: %s = %.4g (%s %s): %s" $corner $bench $figure $value $test $limit $meaning]
            }
        }
    }
    lappend lines "" "Failures ([llength $failed])"
    foreach line $failed { lappend lines "  $line" }
    lappend lines "" "Limits missed ([llength $missed])"
    foreach line $missed { lappend lines "  $line" }

    set out [open [file join $build results.txt] w]
    puts $out [join $lines \n]
    close $out
    return [list [llength $failed] [llength $missed]]
}

proc crossed::main {argv} {
    variable build
    set mode run
    if {[lindex $argv 0] in {run table}} {
        set mode [lindex $argv 0]
        set argv [lrange $argv 1 end]
    }
    foreach name $argv { corner $name }
    if {$mode eq "run"} {
        file mkdir $build
        run [jobs $argv]
    }
    lassign [table] failed missed
    puts "[file join $build results.txt]: $failed runs failed, $missed limits missed"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {crossed::main $argv} message]} {
        puts stderr "crossed: $message"
        exit 1
    }
}
