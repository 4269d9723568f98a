# Model tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set folder [file join [pwd] build test_model]
file mkdir $folder


proc circular_mean {phases} {
    set x 0.0
    set y 0.0
    foreach phase $phases {
        set x [expr {$x + cos($phase * acos(-1.0) / 180.0)}]
        set y [expr {$y + sin($phase * acos(-1.0) / 180.0)}]
    }
    return [expr {atan2($y, $x) * 180.0 / acos(-1.0)}]
}

# difference left at a code moved by move deg, once both sets lose their mean
proc left_after_mean {moved original move} {
    return [expr {$move - ([circular_mean $moved] - [circular_mean $original])}]
}

proc ideal_steps {count} {
    set ideal {}
    for {set code 0} {$code < $count} {incr code} {
        lappend ideal [expr {5.625 + 11.25 * $code}]
    }
    return $ideal
}

# RMS error about the mean over the whole circle
# Four of 32 codes 4 deg late move the mean error by 0.5 deg, so the RMS is
# sqrt((4 * 3.5^2 + 28 * 0.5^2) / 32).
puts "RMS phase error about the mean"
set ideal [ideal_steps 32]
set late {}
foreach point $ideal {
    lappend late [expr {$point + (int(($point - 5.625) / 11.25) % 8 == 3 ? 4.0 : 0.0)}]
}
expect_near "ideal steps" [measure::rms_phase_error_about_mean $ideal $ideal] 0.0 1e-9
expect_near "four codes 4 deg late" [measure::rms_phase_error_about_mean $late $ideal] [expr {sqrt(1.75)}] 2e-3
set shifted {}
foreach point $late {
    lappend shifted [measure::wrap_deg [expr {$point + 200.0}]]
}
expect_near "the same, turned and wrapped" [measure::rms_phase_error_about_mean $shifted $ideal] [expr {sqrt(1.75)}] 2e-3
expect_near "eight codes agree with the quadrant figure" \
    [measure::rms_phase_error_about_mean {0 12 22 33 45 57 67 78} [ideal_steps 8]] \
    [measure::rms_phase_error {0 12 22 33 45 57 67 78} [ideal_steps 8]] 0.01
expect_error "fewer phases than ideal points" {measure::rms_phase_error_about_mean {1 2} {1 2 3}}
expect_error "garbled phase" {measure::rms_phase_error_about_mean {1 2O 3} {1 2 3}}
expect_error "one code" {measure::rms_phase_error_about_mean {1} {1}}

# largest difference, wherever it sits
puts "largest phase difference"
set transistor {0 11 22 34 45 56 68 79}
expect_equal "same phases" [measure::largest_phase_difference $transistor $transistor] {0.0 0}
set last_late {0 11 22 34 45 56 68 82}
set first_late {3 11 22 34 45 56 68 79}
lassign [measure::largest_phase_difference $last_late $transistor] largest where
expect_near "3 deg at the last code" $largest [left_after_mean $last_late $transistor 3.0] 1e-9
expect_equal "last code found" $where 7
lassign [measure::largest_phase_difference $first_late $transistor] largest where
expect_near "3 deg at the first code" $largest [left_after_mean $first_late $transistor 3.0] 1e-9
expect_equal "first code found" $where 0
lassign [measure::largest_phase_difference $transistor $last_late] largest where
expect_near "arguments swapped" $largest [left_after_mean $last_late $transistor 3.0] 1e-9
lassign [measure::largest_phase_difference {179 -179} {-179 179}] largest where
expect_near "difference across 180 deg" $largest 2.0 1e-9
expect_error "eight against seven" {measure::largest_phase_difference $transistor [lrange $transistor 0 6]}

# mixer run
puts "mixer run"
set mixer [model::mixer_values [read_case mixer_good.log]]
expect_near "on-resistance" [dict get $mixer r_on_ohm] 5.9868 1e-4
expect_near "hold capacitance" [dict get $mixer c_bb_f] 6.6232e-12 1e-16
expect_error "no hold capacitance" {model::mixer_values [read_case mixer_no_cbb.log]}
expect_error "on-resistance of nan" {model::mixer_values [read_case mixer_nan.log]}
expect_error "empty log" {model::mixer_values ""}

# model output
puts "model output"
set results [model::read_output [read_case model_output_good.txt]]
expect_equal "32 codes read" [llength $results] 32
expect_near "phase of code 1" [lindex $results 1 0] -4.095240 1e-6
expect_error "cut output" {model::read_output [read_case model_output_cut.txt]}
expect_error "garbled phase" {model::read_output [read_case model_output_garbled.txt]}
expect_error "fatal line" {model::read_output "FATAL: beam_model: bank code 17 is missing\n[read_case model_output_good.txt]"}

# model on known parameter files
# The ideal file puts every code exactly on its step, with equal amplitudes.
puts "model runs"
set binary [model::build $folder]
set transistor [ideal_steps 8]
set figures [model::figures [model::run $binary [file join $cases model_ideal.txt]] $transistor]
expect_near "ideal phase error" [dict get $figures rms_phase] 0.0 1e-4
expect_near "ideal amplitude error" [dict get $figures rms_amp] 0.0 1e-4
expect_near "ideal agreement" [dict get $figures agreement] 0.0 1e-4
set results [model::run $binary [file join $cases model_ideal.txt]]
expect_near "quadrant step of 90 deg" [measure::wrap_deg [expr {[lindex $results 8 0] - [lindex $results 0 0]}]] 90.0 1e-4
expect_near "half-circle step" [measure::wrap_deg [expr {[lindex $results 16 0] - [lindex $results 0 0]}]] 180.0 1e-4

set figures [model::figures [model::run $binary [file join $cases model_code3_late.txt]] $transistor]
expect_near "bank 3 late, phase error" [dict get $figures rms_phase] [expr {sqrt(1.75)}] 2e-3
set code3_late [lreplace $transistor 3 3 [expr {[lindex $transistor 3] + 4.0}]]
expect_near "bank 3 late, agreement" [dict get $figures agreement] [left_after_mean $code3_late $transistor 4.0] 1e-4
expect_equal "bank 3 late, worst code" [dict get $figures agreement_code] 3

# Four of 32 codes 6.02 dB up: 6.02 sqrt(4 * 28) / 32 dB RMS about the mean.
set figures [model::figures [model::run $binary [file join $cases model_code5_loud.txt]] $transistor]
expect_near "bank 5 louder, amplitude error" [dict get $figures rms_amp] \
    [expr {20.0 * log10(2.0) * sqrt(112.0) / 32.0}] 1e-4
expect_near "bank 5 louder, phase unchanged" [dict get $figures rms_phase] 0.0 1e-4

# Rapp compression with the saturation level at the RF node is 2^(-1/2p).
puts "compression"
set output [exec vvp -n $binary +params=[file join $cases model_ideal.txt]]
regexp {RF node (\S+) V} $output -> node
set channel [open [file join $cases model_ideal.txt] r]
set text [read $channel]
close $channel
set compressed [file join $folder model_compressed.txt]
set channel [open $compressed w]
puts -nonewline $channel [regsub -line {^rapp_saturation_v .*$} $text "rapp_saturation_v $node"]
close $channel
set plain [lindex [model::run $binary [file join $cases model_ideal.txt]] 0 1]
set squeezed [lindex [model::run $binary $compressed] 0 1]
expect_near "gain at the saturation level, smoothness 2" [measure::ratio_db $squeezed $plain] [expr {-20.0 * log10(2.0) / 4.0}] 1e-3

# broken parameter files
puts "broken parameter files"
foreach name {garbled no_bank two_quadrants no_ron} {
    expect_error "parameter file $name" [list model::run $binary [file join $cases model_$name.txt]]
}
expect_error "missing parameter file" [list model::run $binary [file join $cases model_absent.txt]]

# parameter file round trip
puts "parameter file"
set banks {}
for {set code 0} {$code < 32} {incr code} {
    lappend banks [dict create v_ca 0.01 v_cb 0.04 cs_ff 810.0]
}
set map [dict create]
for {set code 0} {$code < 32} {incr code} {
    dict set map $code [list $code 1]
}
set settings [dict create corner test f_if 75e6 trim 2 r_on_ohm 6.5 c_bb_f 6.6e-12 rf_amplitude 0.02]
set written [file join $folder model_written.txt]
model::write_parameters $written $settings $banks $map
expect_equal "written file runs" [llength [model::run $binary $written]] 32
expect_error "31 bank codes" {model::write_parameters $written $settings [lrange $banks 0 30] $map}
expect_error "31 phase codes" {model::write_parameters $written $settings $banks [dict remove $map 31]}

# characterisation with the buses at 0 V
# The run cannot start in a folder that does not exist, and the bus load of
# the code map's characterisation must be back afterwards.
puts "characterisation"
expect_error "characterisation in a missing folder" {
    model::characterise [file join $folder no_such_folder] header.spice cells.spice 0
}
expect_equal "bus capacitors back after the model's run" $slicechar::buses capacitor
set deck ""
proc model::ngspice {folder name text} {
    set ::deck $text
    error "test: no simulator"
}
catch {model::characterise $folder header.spice cells.spice 3}
expect_equal "model's characterisation with every bus at 0 V" [regexp -all -line {^v(z)?out\d (z)?out\d 0 0$} $deck] 8
expect_equal "model's characterisation at the searched trim" [regexp -all -line {^vt[01] t[01]source 0 \{vdd\}$} $deck] 2

finish
