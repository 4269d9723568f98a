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
