# Phase steps after trim

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]
source [file join $element::root tcl model.tcl]

set folder [element::setting DIR]
puts "phase: [element::setting CORNER], trim search at phase code 0"
set setting [element::trimmed $folder]
set map [dict get $setting map]
set trim [dict get $setting trim]
puts "phase: trim code $trim"

# eight codes of one quadrant in one transient
set f_if $element::sweep_f_if
set sweep [element::sweep_deck $folder sweep $map {0 1 2 3 4 5 6 7} $trim]
puts "phase: eight-code sweep of [format %.1f [expr {[element::sweep_stop 8] * 1e9}]] ns"
element::run $folder [list $sweep]

# phase and amplitude of each code
lassign [element::sweep_read $folder sweep 8] phases amplitudes
set ideal {}
for {set code 0} {$code < 8} {incr code} {
    lappend ideal [expr {5.625 + 11.25 * $code}]
}
puts "phase: code  bank  phase (deg)  error (deg)  amplitude (dB)"
foreach code {0 1 2 3 4 5 6 7} relative [measure::relative_phases $phases] wanted [measure::relative_phases $ideal] level [measure::relative_db $amplitudes] {
    set error [measure::wrap_deg [expr {$relative - $wanted}]]
    puts [format "phase: %4d  %4d  %11.2f  %11.2f  %14.3f" $code [lindex [dict get $map $code] 0] $relative $error $level]
    puts [format "phase_code%d_deg = %.3f" $code $relative]
    puts [format "phase_error_code%d_deg = %.3f" $code $error]
    puts [format "amp_code%d_db = %.3f" $code $level]
}
puts "trim_code = $trim"
puts [format "rms_phase_err_deg = %.3f" [measure::rms_phase_error $phases $ideal]]
puts [format "rms_amp_err_db = %.3f" [measure::rms_amplitude_error $amplitudes]]

# gain and model in the nominal run of each corner only
# No row reads either of them in a mismatch sample.
if {[element::sample_run]} {
    puts "phase: mismatch sample, so the model and the gain run are left to the nominal run"
    exit 0
}

# model from the mixer and slice at this corner and trim
model::bench $folder [element::setting HEADER] [element::setting NETLIST] \
    [dict create corner [element::setting CORNER] f_if $f_if trim $trim rf_amplitude 0.02] $map $phases

# gain in band on the weakest code
# The window opens with the sweep's first code, once the baseband has settled.
# Only this run takes the coarse time step. With it the trim search turned one
# compare of a mismatch sample over, and the sweep moved the phase row of a
# sample by more than a tenth of its margin and the model agreement row
# further from its limit (Design failures, Looser time step for the CPU budget).
set element::step coarse
lassign [measure::lowest $amplitudes] weakest
lassign [dict get $map $weakest] bank quad
set f_gain [expr {$element::f_lo / 64.0}]
set gain_period [expr {1.0 / $f_gain}]
set gain_start $element::sweep_first
set gain [element::deck $folder gain [dict create \
    params [dict create f_if $f_gain rf_amp 0.02] \
    schedule [list [list 0 $bank $quad $trim]] \
    stop [expr {$gain_start + $gain_period}] start $gain_start \
    vectors {v(bbip)-v(bbin) v(rf)}]]
puts "phase: gain run on code $weakest"
element::run $folder [list $gain]
set rows [element::table $folder gain 3]
set times [measure::column $rows 0]
set output [measure::magnitude [measure::dft_bin $times [measure::column $rows 1] $f_gain $gain_start [expr {$gain_start + $gain_period}]]]
set input [measure::magnitude [measure::dft_bin $times [measure::column $rows 2] [expr {$element::f_lo + $f_gain}] $gain_start [expr {$gain_start + $gain_period}]]]
puts "gain_code = $weakest"
puts [format "single_gain_db = %.3f" [measure::ratio_db $output $input]]
puts [format "gain_db = %.3f" [expr {[measure::ratio_db $output $input] + 12.0}]]
