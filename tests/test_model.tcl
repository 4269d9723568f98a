# Model tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set folder [file join [pwd] build test_model]
file mkdir $folder

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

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

# step lines from the element's phase lines
# The cases hold trapezoids with 20 ps edges, rising at 30 ps plus k quarters,
# 60, 80, 90 and 70 ps wide for ph0 to ph3, so each step shows its own source.
puts "step lines"
set period [expr {1.0 / 2.4e9}]
set quarter $slicechar::quarter
set slot_centre [expr {$slicechar::origin + $quarter / 2.0}]
proc step_pulse {waveforms step} {
    set times {}
    set values {}
    foreach {time value} [dict get $waveforms $step] {
        lappend times $time
        lappend values $value
    }
    lassign [measure::crossings $times $values 0.6] rises falls
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        return "rises $rises falls $falls"
    }
    set rise [lindex $rises 0]
    set fall [lindex $falls 0]
    if {$fall < $rise} {
        set fall [expr {$fall + $slicechar::period}]
    }
    return [list [expr {($fall - $rise) * 1e12}] [expr {fmod(($rise + $fall) / 2.0, $slicechar::period) * 1e12}]]
}
foreach name {straddled inside} {
    set rows [measure::read_table [file join $cases phase_lines_$name.txt] 5]
    set waveforms [model::step_waveforms $rows 1.2]
    foreach step {0 1 2 3} width {80 90 70 60} {
        lassign [step_pulse $waveforms $step] found centre
        expect_near "$name: step $step width" $found $width 0.05
        expect_near "$name: step $step centred in its slot" $centre [expr {($slot_centre + $step * $quarter) * 1e12 + ($width - 80) / 2.0}] 0.05
    }
    set points [dict get $waveforms 0]
    expect_equal "$name: one period, closed" [list [lindex $points end-1] [lindex $points end]] \
        [list $slicechar::period [lindex $points 1]]
}
foreach name {short glitch low} {
    expect_error "phase lines $name" {
        model::step_waveforms [measure::read_table [file join $cases phase_lines_$name.txt] 5] 1.2
    }
}
foreach name {straddled inside} {
    set waveforms [model::step_waveforms [measure::read_table [file join $cases phase_lines_$name.txt] 5] 1.2]
    lassign [model::line_figures [dict get $waveforms 3] 1.2] width peak
    expect_near "$name: z line width from its figures" [expr {$width * 1e12}] 60.0 0.05
    expect_near "$name: z line peak" $peak 1.0 1e-6
}
expect_error "line with two pulses" {model::line_figures {0 0 1 1 2 0 3 1 4 0} 1.0}
expect_error "line that never reaches half supply" {model::line_figures {0 0 1 0.4 2 0} 1.0}

# thinned lines
puts "thinned lines"
set trapezoid {}
for {set index 0} {$index <= 100} {incr index} {
    set time [expr {$index * 1.0}]
    lappend trapezoid $time [expr {$time < 20 ? 0.0 : $time < 30 ? ($time - 20) / 10.0 : $time < 60 ? 1.0 : $time < 70 ? (70 - $time) / 10.0 : 0.0}]
}
set thinned [model::thin $trapezoid]
expect_equal "trapezoid to its corners" $thinned {0.0 0.0 20.0 0.0 30.0 1.0 60.0 1.0 70.0 0.0 100.0 0.0}
set curve {}
for {set index 0} {$index <= 100} {incr index} {
    lappend curve $index [expr {sin($index / 10.0)}]
}
set thinned [model::thin $curve 0.01]
set worst 0.0
for {set index 0} {$index <= 100} {incr index} {
    set worst [expr {max($worst, abs([model::interpolate [lmap {t v} $thinned {set t}] [lmap {t v} $thinned {set v}] $index] - sin($index / 10.0)))}]
}
expect_equal "curve within tolerance" [expr {$worst <= 0.01}] 1
expect_equal "curve thinned" [expr {[llength $thinned] < [llength $curve] / 2}] 1
expect_equal "ends kept" [list [lrange $thinned 0 1] [lrange $thinned end-1 end]] [list {0 0.0} [list 100 [expr {sin(10.0)}]]]
expect_error "one point" {model::thin {0 1}}

# clock rig deck
puts "clock rig deck"
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set env(SIGNOFF_VDD) 1.2
source [file join $root tcl element.tcl]
set path [element::deck $folder model_clock [dict create params [dict create rf_amp 0] \
    schedule [list [list 0 0 1 4]] stop 5.5e-9 start 5.0e-9 \
    vectors {v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)}] clock_rig.inc]
set channel [open $path]
set deck [read $channel]
close $channel
expect_equal "clock rig included" [regexp -all -line {clock_rig\.inc$} $deck] 1
set channel [open [file join $root benches clock_rig.inc]]
set rig [read $channel]
close $channel
expect_equal "element in the clock rig" [regexp -all -line {^xdut .*$} $rig] 1
expect_equal "no idle load in the clock rig" [regexp -all -line {beam_idle} $rig] 0
expect_equal "four lines written" [regexp -all -line {^wrdata model_clock\.txt v\(xdut\.ph0\) v\(xdut\.ph1\) v\(xdut\.ph2\) v\(xdut\.ph3\)$} $deck] 1

expect_error "phase lines garbled" {measure::read_table [file join $cases phase_lines_garbled.txt] 5}
expect_near "value between samples" [model::interpolate {0 1 3} {0 2 10} 2.0] 6.0 1e-12
expect_near "value at the last sample" [model::interpolate {0 1 3} {0 2 10} 3] 10.0 1e-12
expect_error "value past the waveform" {model::interpolate {0 1 3} {0 2 10} 3.5}
expect_error "value before the waveform" {model::interpolate {0 1 3} {0 2 10} -0.5}

# slice deck with replayed lines
puts "slice deck with replayed lines"
set slicechar::waveforms [model::step_waveforms [measure::read_table [file join $cases phase_lines_inside.txt] 5] 1.2]
set deck [slicechar::deck header.spice cells.spice]
expect_equal "four repeated step lines" [regexp -all -line {^v[sroz] [sroz]source 0 pwl\(} $deck] 4
expect_equal "every step line repeats" [regexp -all {\) r=0} $deck] 4
regexp -line {^\.meas tran charge0 integ i\(vcharge\) from=(\S+)p to=(\S+)p$} $deck -> from to
set sample [slicechar::phase_start [expr {[slicechar::first_period 1] - 1}] 0]
expect_near "charge from half a step before s" $from [expr {($sample - $quarter / 2.0) * 1e12}] 1e-3
expect_near "charge to half a step after s" $to [expr {($sample + 1.5 * $quarter) * 1e12}] 1e-3
set slicechar::waveforms [dict remove $slicechar::waveforms 2]
expect_error "step line missing" {slicechar::deck header.spice cells.spice}
set slicechar::waveforms {}
set deck [slicechar::deck header.spice cells.spice]
expect_equal "ideal lines without waveforms" [regexp -all {r=0} $deck] 0
regexp -line {^\.meas tran charge0 integ i\(vcharge\) from=(\S+)p to=(\S+)p$} $deck -> from to
expect_near "ideal charge from the rise of s" $from [expr {($sample - 6e-12) * 1e12}] 1e-3
expect_near "ideal charge to the fall of s" $to [expr {($sample + $quarter + 6e-12) * 1e12}] 1e-3

finish
