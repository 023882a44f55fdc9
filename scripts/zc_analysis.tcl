# ============================================================================
# zc_analysis.tcl   crossings moved by comparator offsets, RMS error
# ============================================================================

namespace eval zc {}

# sweep: columns of the folder DC sweep; offsets: eight comparator trip
# points (V). A comparator that trips at +o moves a crossing of slope s
# (V per LSB, signed) by o / s. Returns {rms worst} in LSB; a sweep with a
# crossing missing returns 99 for both, since its error has no bound.
proc zc::figure {sweep offsets} {
    if {[llength $offsets] != 8} {
        error "zc: eight comparator offsets needed, got [llength $offsets]"
    }
    lassign [fold_dc::analyse $sweep] found errors slopes ideal placed signals
    if {$found != 63} {
        return {99.0 99.0}
    }
    set moved {}
    foreach x $placed signal $signals {
        lassign $signal j slope
        lappend moved [expr {$x + [lindex $offsets $j] / $slope}]
    }
    set residuals [measure::line_residuals $ideal $moved]
    return [list [measure::rms $residuals] [expr {abs([lindex [measure::worst $residuals] 0])}]]
}
