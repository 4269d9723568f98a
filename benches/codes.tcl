# All 32 phase codes on transistors

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]
source [file join $element::root tcl model.tcl]

set folder [element::setting DIR]
set corner [element::setting CORNER]
puts "codes: $corner, trim search at phase code 0"
set setting [element::trimmed $folder]
set map [dict get $setting map]
set trim [dict get $setting trim]
puts "codes: trim code $trim"

# one quadrant a transient, four side by side
# Every transient starts from the same supply ramp and lorst release, and
# reads its codes in the same windows, so phases compare across quadrants.
set decks {}
for {set quadrant 0} {$quadrant < 4} {incr quadrant} {
    set codes {}
    for {set code [expr {8 * $quadrant}]} {$code < 8 * ($quadrant + 1)} {incr code} {
        lappend codes $code
    }
    lappend decks [element::sweep_deck $folder quadrant$quadrant $map $codes $trim]
}
puts "codes: four eight-code sweeps of [format %.1f [expr {[element::sweep_stop 8] * 1e9}]] ns"
element::run $folder $decks

# phase and amplitude of each code
set phases {}
set amplitudes {}
set ideal {}
for {set quadrant 0} {$quadrant < 4} {incr quadrant} {
    lassign [element::sweep_read $folder quadrant$quadrant 8] quadrant_phases quadrant_amplitudes
    lappend phases {*}$quadrant_phases
    lappend amplitudes {*}$quadrant_amplitudes
}
for {set code 0} {$code < 32} {incr code} {
    lappend ideal [expr {5.625 + 11.25 * $code}]
}

# errors about the mean error
set errors {}
foreach phase $phases wanted $ideal {
    lappend errors [measure::wrap_deg [expr {$phase - $wanted}]]
}
set errors [measure::relative_phases $errors]
puts "codes: code  bank  quadrant  error (deg)  amplitude (dB)"
foreach code [lsort -integer [dict keys $map]] error $errors level [measure::relative_db $amplitudes] {
    lassign [dict get $map $code] bank quad
    puts [format "codes: %4d  %4d  %8d  %11.2f  %14.3f" $code $bank $quad $error $level]
    puts [format "error_code%d_deg = %.3f" $code $error]
    puts [format "amp_code%d_db = %.3f" $code $level]
}
puts "trim_code = $trim"
puts [format "rms_phase_err_deg = %.3f" [measure::rms_phase_error_about_mean $phases $ideal]]
puts [format "worst_phase_err_deg = %.3f" [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]]
puts [format "rms_amp_err_db = %.3f" [measure::rms_amplitude_error $amplitudes]]
for {set quadrant 1} {$quadrant < 4} {incr quadrant} {
    puts [format "quad_step%d_deg = %.3f" $quadrant \
        [measure::quad_step [lindex $phases [expr {8 * ($quadrant - 1)}]] [lindex $phases [expr {8 * $quadrant}]]]]
}

# model over the same 32 codes
if {[element::sample_run]} {
    puts "codes: mismatch sample, so the model is left to the nominal run"
    exit 0
}
set path [model::element $folder [element::setting HEADER] [element::setting NETLIST] \
    [dict create corner $corner f_if $element::sweep_f_if trim $trim rf_amplitude 0.02] $map]
set results [model::run [model::build $folder] $path]
set model_phases [lmap result $results {lindex $result 0}]
lassign [measure::largest_difference_about_mean $model_phases $phases] largest where
puts [format "codes: model and transistors differ most at code %d" $where]
puts [format "model_agreement32_deg = %.3f" $largest]
