# Phase at the low end of the IF band

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval lowif {}

# phase of a DC output from four RF phases
# At f_RF = f_LO the output is A cos(phase + rf_phase) plus an offset, so
# the runs at 0 and 180 deg give 2A cos(phase) and those at 90 and 270 deg
# give -2A sin(phase), with the offset cancelled in both.
proc lowif::phase_deg {level_0 level_90 level_180 level_270} {
    foreach level [list $level_0 $level_90 $level_180 $level_270] {
        if {![string is double -strict $level] || [string match -nocase *n* $level]} {
            error "lowif: level '$level' is not a number"
        }
    }
    set cosine [expr {$level_0 - $level_180}]
    set sine [expr {$level_270 - $level_90}]
    if {$cosine == 0.0 && $sine == 0.0} {
        error "lowif: the output does not follow the RF phase, so its phase is undefined"
    }
    return [expr {atan2($sine, $cosine) * 180.0 / $measure::pi}]
}

# mean of a run's output over whole LO periods
proc lowif::level {times values start stop} {
    return [expr {[lindex [measure::dft_bin $times $values 0.0 $start $stop] 0] / 2.0}]
}
