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

# model output for a few codes
# Codes come back in the order asked for, whatever order the model prints.
puts "model output for a few codes"
set few "model_code 3 3 1 40.0 2e-3\nmodel_code 8 0 2 95.0 1e-3\n"
expect_equal "two codes in the order asked" [model::read_output $few {8 3}] {{95.0 1e-3} {40.0 2e-3}}
expect_equal "two codes, other order" [model::read_output $few {3 8}] {{40.0 2e-3} {95.0 1e-3}}
expect_error "two codes read as all 32" {model::read_output $few}
expect_error "a code asked for is missing" {model::read_output $few {3 9}}
expect_error "a code printed but not asked for" {model::read_output $few {3}}
expect_error "32 codes read as two" {model::read_output [read_case model_output_good.txt] {0 16}}
expect_error "phase code out of range" {model::read_output $few {3 32}}
expect_error "phase code repeated" {model::read_output $few {3 3}}
expect_error "garbled phase code" {model::read_output $few {3 8x}}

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

# parameter file with a phase code list
# Codes 16 and 11 of the ideal file use banks 0 and 3, and must read exactly
# as in the run of all 32 codes: 56.25 deg apart, equal magnitudes.
puts "phase code list"
set every [model::run $binary [file join $cases model_ideal.txt]]
set listed [model::run $binary [file join $cases model_listed.txt]]
expect_equal "listed codes only" [llength $listed] 2
expect_equal "code 16 as in the full run" [lindex $listed 0] [lindex $every 16]
expect_equal "code 11 as in the full run" [lindex $listed 1] [lindex $every 11]
expect_near "code 16 after code 11" [measure::wrap_deg [expr {[lindex $listed 0 0] - [lindex $listed 1 0]}]] 56.25 1e-4
expect_equal "codes read from the file" [model::listed_codes [file join $cases model_listed.txt]] {16 11}
expect_equal "every code without a list" [llength [model::listed_codes [file join $cases model_ideal.txt]]] 32
foreach {name reason} {
    listed_no_bank "bank of a listed code absent"
    listed_extra_bank "bank of no listed code present"
    listed_extra_phase "phase line of a code not listed"
    listed_garbled "list shorter than its count"
    listed_repeated "code listed twice"
} {
    expect_error "parameter file with $reason" [list model::run $binary [file join $cases model_$name.txt]]
}
expect_error "figures of two codes" {model::figures $listed $transistor}

# level sweep on phase code 0
# The null file lists codes 0 and 16 with bank 0 alone, and sweeps as the
# file of all 32 codes does.
puts "level sweep with a phase code list"
set full [model::run_sweep $binary [file join $cases model_ideal.txt]]
set short [model::run_sweep $binary [file join $cases null_params.txt]]
expect_equal "same levels" [lindex $short 0] [lindex $full 0]
expect_equal "same gains" [lindex $short 1] [lindex $full 1]
expect_error "sweep without phase code 0" [list model::run_sweep $binary [file join $cases model_listed.txt]]

# parameter file round trip
puts "parameter file"
set banks [dict create]
for {set code 0} {$code < 32} {incr code} {
    dict set banks $code [dict create v_ca 0.01 v_cb 0.04 cs_ff 810.0]
}
set map [dict create]
for {set code 0} {$code < 32} {incr code} {
    dict set map $code [list [expr {$code % 8}] [expr {1 << ($code / 8)}]]
}
set settings [dict create corner test f_if 75e6 trim 2 r_on_ohm 6.5 c_bb_f 6.6e-12 rf_amplitude 0.02]
set written [file join $folder model_written.txt]
model::write_parameters $written $settings $banks $map
expect_equal "written file runs" [llength [model::run $binary $written]] 32
expect_error "31 bank codes" {model::write_parameters $written $settings [dict remove $banks 31] $map}
expect_error "31 phase codes" {model::write_parameters $written $settings $banks [dict remove $map 31]}

# parameter file for a few phase codes
# Codes 0 and 16 share bank 0 and code 11 uses bank 3, so the file holds
# those two banks alone.
puts "parameter file for a few codes"
set few [dict merge $settings [dict create codes {0 16 11}]]
model::write_parameters $written $few [dict filter $banks key 0 3] $map
set channel [open $written r]
set text [read $channel]
close $channel
expect_equal "code list written" [regexp -all -line {^phase_codes 3 0 16 11$} $text] 1
expect_equal "bank lines written" [regexp -all -inline -line {^bank \d+} $text] {{bank 0} {bank 3}}
expect_equal "phase lines written" [regexp -all -inline -line {^phase \d+} $text] {{phase 0} {phase 16} {phase 11}}
set results [model::run $binary $written]
expect_equal "written file runs its codes" [llength $results] 3
expect_near "code 16 half a turn from code 0" [measure::wrap_deg [expr {[lindex $results 1 0] - [lindex $results 0 0]}]] 180.0 1e-4
expect_error "bank of a listed code not characterised" {
    model::write_parameters $written $few [dict filter $banks key 0] $map
}
expect_error "empty code list" {model::write_parameters $written [dict replace $few codes {}] $banks $map}
expect_error "code outside the map" {model::write_parameters $written $few $banks [dict remove $map 11]}
expect_equal "banks of the null codes" [model::banks_of {0 16} $map] 0
expect_equal "banks in order of first use" [model::banks_of {11 0 19} $map] {3 0}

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
catch {model::characterise $folder header.spice cells.spice 3 {}}
expect_equal "model's characterisation with every bus at 0 V" [regexp -all -line {^v(z)?out\d (z)?out\d 0 0$} $deck] 8
expect_equal "model's characterisation at the searched trim" [regexp -all -line {^vt[01] t[01]source 0 \{vdd\}$} $deck] 2
expect_equal "every bank code without a list" [regexp -all -line {^\.meas tran vca\d+ } $deck] 32
set full $deck

# short characterisation of bank code 0
# Its measurements, clocks and bank lines must match the full deck up to its
# last measurement, so bank code 0 sees the same stimulus and is read at the
# same time. The full deck moves to bank code 1 in the z step after it.
catch {model::characterise $folder header.spice cells.spice 3 {0}}
expect_equal "one bank code measured" [regexp -all -inline -line {^\.meas tran vca\d+} $deck] {{.meas tran vca0}}
expect_equal "same measurements of bank code 0" [regexp -all -inline -line {^\.meas tran \w+0 .*$} $deck] \
    [regexp -all -inline -line {^\.meas tran [a-z]+0 .*$} $full]
regexp -line {^\.tran 2p (\S+)p$} $deck -> stop
expect_near "stopped after six periods" $stop [expr {20.0 + 6 * 416.67}] 1e-3
set last 0.0
foreach {- time} [regexp -all -inline {(?:at|to)=(\S+)p} $deck] {
    set last [expr {max($last, $time)}]
}
expect_near "last reading in the o step of the sixth period" $last [expr {20.0 + 5.5 * 416.67}] 1e-3
foreach name {vs vz va0 vab4} {
    regexp "(?n)^$name \\S+ 0 pwl\\((\[^)\]*)\\)" [string map {"\n+" ""} $deck] -> short
    regexp "(?n)^$name \\S+ 0 pwl\\((\[^)\]*)\\)" [string map {"\n+" ""} $full] -> long
    set points {}
    foreach {time level} $long {
        if {[string trimright $time p] <= $last} {
            lappend points $time $level
        }
    }
    set prefix {}
    foreach {time level} $short {
        if {[string trimright $time p] <= $last} {
            lappend prefix $time $level
        }
    }
    expect_equal "$name as in the full deck up to the last reading" $prefix $points
}
catch {model::characterise $folder header.spice cells.spice 3 {5 2}}
expect_equal "bank codes measured by name" [regexp -all -inline -line {^\.meas tran vca\d+} $deck] \
    {{.meas tran vca5} {.meas tran vca2}}
expect_error "bank code out of range" {model::characterise $folder header.spice cells.spice 3 {32}}
expect_error "bank code repeated" {model::characterise $folder header.spice cells.spice 3 {0 0}}
expect_error "garbled bank code" {model::characterise $folder header.spice cells.spice 3 {O}}
expect_equal "bus capacitors back after a refused list" $slicechar::buses capacitor

# results of a short run, keyed by bank code
# The log holds the measurements of bank codes 5 and 2 only.
proc model::ngspice {folder name text} {
    set log ""
    foreach code {5 2} twin {0.002 -0.001} {
        append log "vca$code = [expr {0.01 * $code + $twin}]\nvcb$code = 0.03\ncharge$code = 90e-15\n" \
            "level$code = 0.09\nzca$code = $twin\nzcb$code = 0.0\nzcharge$code = 10e-15\nzlevel$code = -0.01\n"
    }
    return $log
}
set results [model::characterise $folder header.spice cells.spice 3 {5 2}]
expect_equal "results of the two bank codes" [dict keys $results] {5 2}
expect_near "alpha side of bank code 5" [dict get $results 5 v_ca] 0.05 1e-12
expect_near "alpha side of bank code 2" [dict get $results 2 v_ca] 0.02 1e-12
expect_near "sampled capacitance of bank code 2" [dict get $results 2 cs_ff] 800.0 1e-6
expect_error "log short of a bank code" {model::characterise $folder header.spice cells.spice 3 {5 2 7}}

# parameter files of one element, from stand-in runs
# The stand-in answers each deck with the measurements that it asks for, so
# the phase bench's file holds all 32 banks and the null's file bank 0 alone.
puts "element parameter files"
proc model::ngspice {folder name text} {
    if {[string match model_mixer* $name]} {
        return "r_on_ohm = 6.0\nc_bb_f = 6.6e-12\n"
    }
    set log ""
    foreach code [regexp -all -inline -line {^\.meas tran vca(\d+) } $text] {
        if {![string is integer -strict $code]} {
            continue
        }
        append log "vca$code = 0.01\nvcb$code = 0.04\ncharge$code = 90e-15\nlevel$code = 0.09\n" \
            "zca$code = 0.0\nzcb$code = 0.0\nzcharge$code = 10e-15\nzlevel$code = -0.01\n"
    }
    return $log
}
set settings [dict create corner test f_if 75e6 trim 4 rf_amplitude 0.02]
set path [model::element $folder header.spice cells.spice $settings $map _every]
set text [read [set channel [open $path r]]]
close $channel
expect_equal "phase bench file without a code list" [regexp -line {^phase_codes } $text] 0
expect_equal "phase bench file with every bank" [regexp -all -line {^bank } $text] 32
expect_equal "phase bench file runs every code" [llength [model::run $binary $path]] 32
set path [model::element $folder header.spice cells.spice [dict merge $settings [dict create codes $model::null_codes]] \
    $map _null]
set text [read [set channel [open $path r]]]
close $channel
expect_equal "null file lists its codes" [regexp -all -inline -line {^phase_codes .*$} $text] {{phase_codes 2 0 16}}
expect_equal "null file with bank 0 alone" [regexp -all -inline -line {^bank \d+} $text] {{bank 0}}
expect_equal "null file runs its codes" [llength [model::run $binary $path]] 2


# parameter file moved to the low end of the IF band
# Only the IF line changes. The two sides meet at 90 deg at every IF and every
# bank of the ideal file samples the same capacitance, so the quadrant from
# code 0 to code 7 keeps its width. A turn of the alpha side by the
# quarter-period delay would narrow it by 2.8 deg at f_LO/32.
puts "parameter file at another IF"
set ideal_path [file join $cases model_ideal.txt]
set low_path [model::at_if $ideal_path 1e6 [file join $folder model_low_if.txt]]
set channel [open $ideal_path r]
set before [split [read $channel] \n]
close $channel
set channel [open $low_path r]
set after [split [read $channel] \n]
close $channel
set changed {}
foreach old $before new $after {
    if {$old ne $new} {
        lappend changed $new
    }
}
expect_equal "only the IF line changes" $changed {{f_if_hz 1.000000e+06}}
set high [model::run $binary $ideal_path]
set low [model::run $binary $low_path]
set widening [expr {[measure::wrap_deg [expr {[lindex $low 7 0] - [lindex $low 0 0]}]]
    - [measure::wrap_deg [expr {[lindex $high 7 0] - [lindex $high 0 0]}]]}]
puts [format "quadrant widened by %.3f deg at 1 MHz" $widening]
expect_near "quadrant keeps its width at the low IF" $widening 0.0 0.01
expect_near "quadrant spans seven steps" [measure::wrap_deg [expr {[lindex $high 7 0] - [lindex $high 0 0]}]] 78.75 1e-3
expect_error "IF of zero" [list model::at_if $ideal_path 0 [file join $folder model_zero_if.txt]]
expect_error "garbled IF" [list model::at_if $ideal_path 1e6x [file join $folder model_garbled_if.txt]]
set channel [open [file join $folder model_no_if.txt] w]
puts $channel [join [lsearch -all -inline -not -glob $before f_if_hz*] \n]
close $channel
expect_error "file without an IF line" [list model::at_if [file join $folder model_no_if.txt] 1e6 [file join $folder model_cut_if.txt]]
set channel [open [file join $folder model_two_if.txt] w]
puts $channel "[join $before \n]\nf_if_hz 5.0e+06"
close $channel
expect_error "file with two IF lines" [list model::at_if [file join $folder model_two_if.txt] 1e6 [file join $folder model_twice_if.txt]]
expect_error "missing parameter file" [list model::at_if [file join $cases model_absent.txt] 1e6 [file join $folder model_absent_if.txt]]

finish
