# ============================================================================
# sim.tcl   ngspice runs for the command benches
# ============================================================================
# Under signoff the corner's models and the listed cells come from
# SIGNOFF_HEADER and SIGNOFF_NETLIST; a hand run takes typical models and the
# built leaf netlists.

namespace eval sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc sim::setting {name default} {
    global env
    if {[info exists env(SIGNOFF_$name)] && $env(SIGNOFF_$name) ne ""} {
        return $env(SIGNOFF_$name)
    }
    return $default
}

proc sim::folder {bench} {
    variable root
    set dir [setting DIR [file join $root build hand $bench]]
    file mkdir $dir
    return $dir
}

# models, parameters and cells
proc sim::header {} {
    variable root
    global env
    if {[info exists env(SIGNOFF_HEADER)]} {
        return ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return ".lib $lib tt\n.param vdd=1.8 dvdd=1.8\n.include [file join $root benches lib cells.spice]\n"
}

proc sim::vdd {} { return [setting VDD 1.8] }

# A net inside pair slice k of the drawn core. The extracted core is flat and
# names the net xpNN_net; the schematic keeps the slice as instance xpNN.
proc sim::pair_net {k net {netlist ""}} {
    global env
    if {$netlist eq "" && [info exists env(SIGNOFF_NETLIST)]} { set netlist $env(SIGNOFF_NETLIST) }
    set slice [format xp%02d $k]
    if {$netlist eq ""} { return $slice.$net }
    set in [open $netlist]
    set text [read $in]
    close $in
    if {![regexp {\.subckt\s+biafad_fcore\M} $text]} { error "$netlist: no biafad_fcore" }
    if {[regexp -nocase "\\m${slice}_$net\\M" $text]} { return [string tolower ${slice}_$net] }
    return $slice.$net
}

# ladder step at the pair gates: 0.6 V over 39 units, two ends of 2.75
# units, the power-down switches and the bench references' 10 ohm
proc sim::lsbf {} { return 13.3e-3 }

# error lines of an ngspice log; where the caller reads failed measures
# itself, a measure that found no event in its interval is not one
proc sim::bad_lines {text may_fail} {
    set bad {}
    foreach line [regexp -all -inline -line {^[^\n]*(?:Error|ERROR|Fatal|FATAL|error:|Timestep too small|simulation\(s\) aborted|Too (?:few|many) parameters)[^\n]*$} $text] {
        if {$may_fail && [regexp {^\s*Error: measure\s+\w+\s+(?:trig|targ|TRIG|TARG)\S*\s*:\s*out of interval\s*$} $line]} continue
        lappend bad $line
    }
    return $bad
}

# run one deck in its own file; any error line of ngspice fails the bench,
# and so does a failed measure unless the caller reads failures itself
proc sim::run {dir name body {may_fail 0}} {
    variable root
    set deck [file join $dir $name.sp]
    set out [open $deck w]
    puts $out "* $name"
    puts $out [header]
    puts $out [string map [list \$ROOT $root] $body]
    puts $out ".end"
    close $out
    set log [file join $dir $name.log]
    # the encoder's d_cosim library is named through $ROOT in an included
    # file, which ngspice does not expand, so the run folder gets a link
    set link [file join $dir {$ROOT}]
    if {![file exists $link]} { file link -symbolic $link $root }
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set in [open $log]
    set text [read $in]
    close $in
    set bad [bad_lines $text $may_fail]
    if {$failed || [llength $bad]} {
        error "ngspice failed on $name: [lindex [concat $bad [list $message]] 0]"
    }
    if {!$may_fail && [regexp -line {^[ \t]*(?:\.?meas[^\n]*failed|\w+[ \t]*=[ \t]*failed)} $text line]} {
        error "a measure of $name failed: $line"
    }
    return $text
}

# values printed by meas or echo as name = number
proc sim::values {text} {
    set found [dict create]
    foreach {all name value} [regexp -all -inline -line {^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+0-9.eE]+)(?:[ \t].*)?$} $text] {
        dict set found [string tolower $name] $value
    }
    return $found
}

# folder DC sweep deck, from and to in LSB of the sweep, eight fine signals
# written to fold_dc.txt
proc sim::fold_dc {from to step} {
    return "
.include \$ROOT/benches/lib/sources.spice
.include \$ROOT/spice/biafad_plates.spice
.include \$ROOT/benches/lib/fold_dc_circuit.spice
.param vcm=1.1 lsbf=[lsbf]
.options sparse
.control
set num_threads=1
dc vsweep $from $to $step
wrdata fold_dc.txt v(A0,B0) v(MA1,MB1) v(A1,B1) v(MA3,MB3) v(A2,B2) v(MA5,MB5) v(A3,B3) v(MA7,MB7)
.endc
"
}
