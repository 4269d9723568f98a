# Phase code map

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# read the characterised slice phase of every bank code
proc read_characterisation {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set phases [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#" || ![string is integer -strict [lindex [split $line ,] 0]]} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "gen_codemap: $path: '$line' has [llength $fields] fields, not 5"
        }
        set phase [string trim [lindex $fields 3]]
        if {![string is double -strict $phase]} {
            error "gen_codemap: $path: '$line' has no phase"
        }
        dict set phases [lindex $fields 0] $phase
    }
    if {[dict size $phases] != 32} {
        error "gen_codemap: $path holds [dict size $phases] codes, not 32"
    }
    return $phases
}

# output phase of one code from its two 3/4 capacitor voltages
# The alpha side of a bus comes from the next path, which is sampled and also
# dumped a quarter of an LO period later, so the two sides meet at 90 degrees
# at every IF.
proc side_phase {v_ca v_cb} {
    foreach value [list $v_ca $v_cb] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "gen_codemap: '$value' is not a number"
        }
    }
    if {$v_ca == 0.0 && $v_cb == 0.0} {
        error "gen_codemap: both 3/4 capacitors are empty, so the phase is undefined"
    }
    return [expr {atan2($v_ca, $v_cb) * 180.0 / acos(-1.0)}]
}

# pick the code nearest each target
proc nearest_codes {phases targets} {
    set codes {}
    foreach target $targets {
        set best -1
        dict for {code phase} $phases {
            if {$best < 0 || abs($phase - $target) < abs([dict get $phases $best] - $target)} {
                set best $code
            }
        }
        lappend codes $best
    }
    return $codes
}

# choose the map with the least RMS error relative to the code mean
# Only relative phase counts, so the targets may slide as a group; the slide
# is searched in 0.05 deg steps over one step either way.
proc choose_map {phases} {
    set ideal {}
    for {set n 0} {$n < 8} {incr n} {
        lappend ideal [expr {5.625 + 11.25 * $n}]
    }
    set best_codes {}
    set best_error 1e9
    for {set slide -225} {$slide <= 225} {incr slide} {
        set targets {}
        foreach point $ideal {
            lappend targets [expr {$point + 0.05 * $slide}]
        }
        set codes [nearest_codes $phases $targets]
        if {[llength [lsort -unique -integer $codes]] != 8} {
            continue
        }
        set measured {}
        foreach code $codes {
            lappend measured [dict get $phases $code]
        }
        set error [measure::rms_phase_error $measured $ideal]
        if {$error < $best_error - 1e-12} {
            set best_error $error
            set best_codes $codes
        }
    }
    if {$best_codes eq ""} {
        error "gen_codemap: no map of eight distinct codes"
    }
    return [list $best_codes $best_error]
}

# phases of a list of codes at one corner
proc map_phases {phases codes} {
    set measured {}
    foreach code $codes {
        lappend measured [dict get $phases $code]
    }
    return $measured
}

# worst RMS error of a map over the corners, and the corner where it lies
proc worst_error {corners codes} {
    set ideal {}
    for {set n 0} {$n < 8} {incr n} {
        lappend ideal [expr {5.625 + 11.25 * $n}]
    }
    set worst -1.0
    set where ""
    dict for {corner phases} $corners {
        set error [measure::rms_phase_error [map_phases $phases $codes] $ideal]
        if {$error > $worst} {
            set worst $error
            set where $corner
        }
    }
    return [list $worst $where]
}

# choose the map with the least worst-corner error
# Candidates are the best map of each corner, improved by moving one code at a
# time to a neighbour while the worst corner gets better.
proc choose_map_corners {corners} {
    if {[dict size $corners] == 0} {
        error "gen_codemap: no corner to choose a map from"
    }
    set best_codes {}
    set best_error 1e9
    dict for {corner phases} $corners {
        set codes [lindex [choose_map $phases] 0]
        set error [lindex [worst_error $corners $codes] 0]
        set improved 1
        while {$improved} {
            set improved 0
            for {set n 0} {$n < 8} {incr n} {
                foreach move {-1 1} {
                    set trial [lreplace $codes $n $n [expr {[lindex $codes $n] + $move}]]
                    set code [lindex $trial $n]
                    if {$code < 0 || $code > 31 || [llength [lsort -unique -integer $trial]] != 8} {
                        continue
                    }
                    set trial_error [lindex [worst_error $corners $trial] 0]
                    if {$trial_error < $error - 1e-12} {
                        set codes $trial
                        set error $trial_error
                        set improved 1
                    }
                }
            }
        }
        if {$error < $best_error - 1e-12} {
            set best_codes $codes
            set best_error $error
        }
    }
    return [list $best_codes $best_error]
}
