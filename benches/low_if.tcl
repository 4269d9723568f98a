# Quadrant span at the low end of the IF band

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]
source [file join $element::root tcl model.tcl]
source [file join $element::root tcl low_if.tcl]

# The transistors run at f_RF = f_LO, the limit of a low IF, where the turn of
# the alpha side is 0.04 deg at 1 MHz. Trim stays at mid code, because trim
# moves R_BB and not the weights.
set folder [element::setting DIR]
set corner [element::setting CORNER]
set trim 4
set codes {0 7}
set start 8e-9
set stop [expr {$start + 8.0 / $element::f_lo}]
set map [dict get [element::ctrl [element::build_ctrl $folder] ""] map]
puts "lowif: $corner, phase codes $codes at trim $trim, RF at f_LO in four phases"

# four RF phases of each code, side by side
set phases {}
foreach code $codes {
    lassign [dict get $map $code] bank quad
    set decks {}
    foreach rf_phase {0 90 180 270} {
        lappend decks [element::deck $folder code${code}_$rf_phase [dict create \
            params [dict create f_if 0 rf_amp 0.02 rf_phase $rf_phase] \
            schedule [list [list 0 $bank $quad $trim]] \
            stop $stop start $start vectors {v(bbip)-v(bbin)}]]
    }
    element::run $folder $decks
    set levels {}
    foreach rf_phase {0 90 180 270} {
        set rows [element::table $folder code${code}_$rf_phase 2]
        lappend levels [lowif::level [measure::column $rows 0] [measure::column $rows 1] $start $stop]
    }
    set phase [lowif::phase_deg {*}$levels]
    puts [format "lowif: code %d bank %d, levels %s V, phase %.2f deg" $code $bank [join [lmap level $levels {format %.5f $level}] " "] $phase]
    lappend phases $phase
}
set span [measure::wrap_deg [expr {[lindex $phases 1] - [lindex $phases 0]}]]

# model of the same corner at 1 MHz
set settings [dict create corner $corner f_if $model::low_if trim $trim rf_amplitude 0.02 codes $codes]
set path [model::element $folder [element::setting HEADER] [element::setting NETLIST] $settings $map]
set results [model::run [model::build $folder] $path]
set model_span [measure::wrap_deg [expr {[lindex $results 1 0] - [lindex $results 0 0]}]]
puts [format "span_deg = %.3f" $span]
puts [format "model_span_1mhz_deg = %.3f" $model_span]
puts [format "span_difference_deg = %.3f" [expr {$model_span - $span}]]
