# Model parameters and model runs

package require Tcl 8.6

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable f_lo 2.4e9
    variable r_source 50.0
    variable rapp_smoothness 2.0
    variable rapp_saturation 1000.0
}
source [file join $model::root tcl measure.tcl]
source [file join $model::root benches slice_char.tcl]

# deck for the mixer switch and the held baseband node
# Path 0 conducts with rf and bb0 near 0 V, as the switch comment in the
# mixer assumes; path 1 is off and its bb node is driven at the IF.
proc model::mixer_deck {header netlist f_if} {
    return [join [list "* Mixer switch and hold capacitance" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "vsupply vdd 0 \{vdd\}" \
        "xmixer rf bb0 bb1 bb2 bb3 vdd 0 0 0 0 beam_mixer" \
        "irf 0 rf dc 1m" \
        "vbb bb0 0 0" \
        "vbb2 bb2 0 0" \
        "vbb3 bb3 0 0" \
        "ihold 0 bb1 dc 0 ac 1" \
        ".control" \
        "op" \
        "let r_on_ohm = v(rf) / 1e-3" "print r_on_ohm" \
        "ac lin 1 $f_if $f_if" \
        "let c_bb_f = 1 / (2 * pi * $f_if * mag(v(bb1)))" "print c_bb_f" \
        ".endc" ".end"] \n]
}

# read the figures of the mixer run
proc model::mixer_values {log} {
    set values [dict create]
    foreach name {r_on_ohm c_bb_f} {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log -> value]} {
            error "model: the mixer run printed no $name"
        }
        if {![slicechar::finite $value] || $value <= 0.0} {
            error "model: the mixer run gave $name = '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# run one deck in a folder and keep its log
proc model::ngspice {folder name text} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $log
    close $channel
    if {$status != 0} {
        error "model: ngspice failed on $name.sp: [lindex [split $log \n] end]"
    }
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*$|^.*Timestep too small.*$|^.*aborted.*$} $log match]} {
        error "model: ngspice reported '$match' in $name.sp"
    }
    return $log
}

# on-resistance and hold capacitance of the mixer at this corner
proc model::mixer {folder header netlist f_if {tag ""}} {
    set log [ngspice $folder model_mixer$tag [mixer_deck $header $netlist $f_if]]
    return [mixer_values $log]
}

# value of a sampled waveform at one time, linear between samples
proc model::interpolate {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        if {$index == [llength $times] - 1 && $time == [lindex $times end]} {
            return [lindex $values end]
        }
        error "model: time $time lies outside the waveform"
    }
    set early [lindex $times $index]
    set late [lindex $times $index+1]
    if {$late == $early} {
        return [lindex $values $index+1]
    }
    set weight [expr {double($time - $early) / ($late - $early)}]
    return [expr {[lindex $values $index] + $weight * ([lindex $values $index+1] - [lindex $values $index])}]
}

# centre of the one pulse in a window of one period
# A pulse cut by the window's edge is joined across it.
proc model::pulse_centre {times values threshold start period} {
    lassign [measure::crossings $times $values $threshold] rises falls
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "model: [llength $rises] rises and [llength $falls] falls in one period, not one pulse"
    }
    set rise [lindex $rises 0]
    set fall [lindex $falls 0]
    if {$fall < $rise} {
        set fall [expr {$fall + $period}]
    }
    set centre [expr {($rise + $fall) / 2.0}]
    if {$centre >= $start + $period} {
        set centre [expr {$centre - $period}]
    }
    return $centre
}

# one period of each step line for the slice characterisation
# rows: time, ph0, ph1, ph2, ph3. Slice a of path 0 takes s, r, o and z from
# ph1, ph2, ph3 and ph0. The last period of the run is shifted as a whole, so
# that the s pulse is centred in the characterisation's sample step.
proc model::step_waveforms {rows vdd {points 208}} {
    variable f_lo
    set period [expr {1.0 / $f_lo}]
    set times [measure::column $rows 0]
    set stop [lindex $times end]
    set start [expr {$stop - $period}]
    if {$start < [lindex $times 0]} {
        error "model: the phase lines cover less than one period"
    }
    set first [lsearch -sorted -real -bisect $times $start]
    set window [lrange $times $first end]
    set centre [pulse_centre $window [lrange [measure::column $rows 2] $first end] \
        [expr {$vdd / 2.0}] $start $period]
    set target [expr {$slicechar::origin + $slicechar::quarter / 2.0}]
    set waveforms [dict create]
    foreach step {0 1 2 3} column {2 3 4 1} {
        set values [measure::column $rows $column]
        set samples {}
        for {set index 0} {$index < $points} {incr index} {
            set time [expr {$index * $slicechar::period / $points}]
            set offset [expr {fmod($time - $target + $centre - $start, $period)}]
            if {$offset < 0.0} {
                set offset [expr {$offset + $period}]
            }
            lappend samples $time [format %.5f [interpolate $times $values [expr {$start + $offset}]]]
        }
        lappend samples $slicechar::period [lindex $samples 1]
        dict set waveforms $step $samples
    }
    return $waveforms
}

# thin a sampled line to the points that linear steps need
# Every dropped sample lies within tolerance of the line through the kept
# points around it. The slice runs about twice as long on a full 2 ps grid,
# because each PWL point is a breakpoint.
proc model::thin {points {tolerance 0.002}} {
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        error "model: [llength $points] values hold no line"
    }
    set kept [lrange $points 0 1]
    set anchor 0
    for {set index 2} {$index < $count} {incr index} {
        lassign [lrange $points [expr {2 * $anchor}] [expr {2 * $anchor + 1}]] t0 v0
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 1}]] t1 v1
        for {set inner [expr {$anchor + 1}]} {$inner < $index} {incr inner} {
            lassign [lrange $points [expr {2 * $inner}] [expr {2 * $inner + 1}]] time value
            if {abs($v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0) - $value) > $tolerance} {
                set anchor [expr {$index - 1}]
                lappend kept {*}[lrange $points [expr {2 * $anchor}] [expr {2 * $anchor + 1}]]
                break
            }
        }
    }
    lappend kept {*}[lrange $points end-1 end]
    return $kept
}

# width at half supply and peak of one replayed line
proc model::line_figures {points vdd} {
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times $time
        lappend values $value
    }
    lassign [measure::crossings $times $values [expr {$vdd / 2.0}]] rises falls
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "model: the line crosses half supply [llength $rises] times up and [llength $falls] times down"
    }
    set width [expr {[lindex $falls 0] - [lindex $rises 0]}]
    if {$width < 0.0} {
        set width [expr {$width + [lindex $times end] - [lindex $times 0]}]
    }
    return [list $width [expr {[tcl::mathfunc::max {*}$values] / $vdd}]]
}

# phase lines of the element at this corner
# The element runs alone in the clock rig at the searched trim, and one
# settled period of its lines is kept for the slice characterisation.
proc model::element_lines {folder bank quad trim vdd} {
    set deck [element::deck $folder model_clock [dict create \
        params [dict create rf_amp 0] schedule [list [list 0 $bank $quad $trim]] \
        stop 5.5e-9 start 5.0e-9 vectors {v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)}] clock_rig.inc]
    element::run $folder [list $deck]
    set waveforms [step_waveforms [element::table $folder model_clock 5] $vdd]
    dict for {step points} $waveforms {
        dict set waveforms $step [thin $points]
    }
    return $waveforms
}

# slice characterised at this corner and the searched trim code
# Returns one dict per bank code with v_ca, v_cb and cs_ff.
proc model::characterise {folder header netlist trim {tag ""}} {
    set slicechar::trim $trim
    set log [ngspice $folder model_slice$tag [slicechar::deck $header $netlist]]
    set names {}
    for {set code 0} {$code < $slicechar::codes} {incr code} {
        foreach name {vca vcb charge level zca zcb zcharge zlevel} {
            lappend names $name$code
        }
    }
    set values [slicechar::read_measurements $log $names]
    set banks {}
    for {set code 0} {$code < $slicechar::codes} {incr code} {
        lappend banks [slicechar::code_result $values $code $slicechar::input]
    }
    return $banks
}

# write the parameter file of one corner
# settings: corner f_if trim r_on_ohm c_bb_f rf_amplitude. map: phase code to {bank quad}.
proc model::write_parameters {path settings banks map} {
    variable f_lo
    variable r_source
    variable rapp_smoothness
    variable rapp_saturation
    if {[llength $banks] != 32} {
        error "model: [llength $banks] characterised bank codes, not 32"
    }
    if {[dict size $map] != 32} {
        error "model: [dict size $map] phase codes in the map, not 32"
    }
    set lines [list "# Beam element model parameters at [dict get $settings corner]" \
        "# The compression fit does not exist yet, so the Rapp saturation level lies far above any" \
        "# RF level of the benches and the model does not compress." \
        [format "f_lo_hz %.6e" $f_lo] \
        [format "f_if_hz %.6e" [dict get $settings f_if]] \
        [format "r_source_ohm %.3f" $r_source] \
        [format "r_on_ohm %.4f" [dict get $settings r_on_ohm]] \
        [format "c_bb_f %.4e" [dict get $settings c_bb_f]] \
        "trim_code [dict get $settings trim]" \
        [format "input_v %.4f" $slicechar::input] \
        [format "rf_amplitude_v %.4f" [dict get $settings rf_amplitude]] \
        [format "rapp_smoothness %.3f" $rapp_smoothness] \
        [format "rapp_saturation_v %.3f" $rapp_saturation] \
        "# bank code, alpha-side and 1-alpha-side voltage, sampled capacitance"]
    set code 0
    foreach bank $banks {
        lappend lines [format "bank %d %.6e %.6e %.4e" $code [dict get $bank v_ca] [dict get $bank v_cb] \
            [expr {[dict get $bank cs_ff] * 1e-15}]]
        incr code
    }
    lappend lines "# phase code, bank code, one-hot quadrant"
    for {set code 0} {$code < 32} {incr code} {
        lassign [dict get $map $code] bank quad
        lappend lines "phase $code $bank $quad"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# compile the model
proc model::build {folder} {
    variable root
    set binary [file join $folder beam_model.vvp]
    exec iverilog -g2012 -o $binary [file join $root model beam_model.sv]
    return $binary
}

# read the model's output
# Returns a list of {phase_deg magnitude} in phase-code order.
proc model::read_output {output} {
    set codes [dict create]
    foreach line [split $output \n] {
        if {[string match FATAL* $line] || [string match *ERROR* $line]} {
            error "model: $line"
        }
        if {![regexp {^model_code\s} $line]} {
            continue
        }
        if {[llength $line] != 6} {
            error "model: garbled line '$line'"
        }
        lassign $line - code bank quad phase magnitude
        if {![string is integer -strict $code] || $code < 0 || $code > 31
                || ![slicechar::finite $phase] || ![slicechar::finite $magnitude] || $magnitude <= 0.0} {
            error "model: garbled line '$line'"
        }
        dict set codes $code [list $phase $magnitude]
    }
    if {[dict size $codes] != 32} {
        error "model: the model printed [dict size $codes] phase codes, not 32"
    }
    set results {}
    for {set code 0} {$code < 32} {incr code} {
        lappend results [dict get $codes $code]
    }
    return $results
}

# run the model on one parameter file
proc model::run {binary path} {
    if {[catch {exec vvp -n $binary +params=$path 2>@1} output]} {
        error "model: vvp failed on $path: $output"
    }
    return [read_output $output]
}

# model figures against the ideal steps and the transistor codes
# transistor holds the phases of phase codes 0 to 7 from the sweep.
proc model::figures {results transistor} {
    set phases {}
    set magnitudes {}
    set ideal {}
    set code 0
    foreach result $results {
        lassign $result phase magnitude
        lappend phases $phase
        lappend magnitudes $magnitude
        lappend ideal [expr {5.625 + 11.25 * $code}]
        incr code
    }
    lassign [measure::largest_phase_difference [lrange $phases 0 7] $transistor] agreement where
    return [dict create \
        rms_phase [measure::rms_phase_error_about_mean $phases $ideal] \
        rms_amp [measure::rms_amplitude_error $magnitudes] \
        agreement $agreement agreement_code $where]
}

# block runs at one corner and the parameter file written from them
# settings: corner f_if trim rf_amplitude, and vdd to clock the slice with the
# element's own phase lines, which needs element.tcl. The tag keeps the decks and the file of a
# second element apart from the first.
proc model::element {folder header netlist settings map {tag ""}} {
    set corner [dict get $settings corner]
    puts "model: mixer switch and hold capacitance at $corner$tag"
    set mixer [mixer $folder $header $netlist [dict get $settings f_if] $tag]
    puts [format "model: R_on %.2f ohm, C_BB %.3f pF" [dict get $mixer r_on_ohm] [expr {[dict get $mixer c_bb_f] * 1e12}]]
    set slicechar::waveforms {}
    if {[dict exists $settings vdd]} {
        puts "model: element phase lines at $corner"
        lassign [dict get $map 0] bank quad
        set vdd [dict get $settings vdd]
        set waveforms [element_lines $folder $bank $quad [dict get $settings trim] $vdd]
        lassign [line_figures [dict get $waveforms 0] $vdd] width peak
        puts [format "model: s line %.1f ps wide at half supply, peak %.1f%% of vdd, %d PWL points" \
            [expr {$width * 1e12}] [expr {$peak * 100.0}] [expr {[llength [dict get $waveforms 0]] / 2}]]
        set slicechar::waveforms $waveforms
    }
    puts "model: slice characterisation at trim code [dict get $settings trim]"
    set status [catch {characterise $folder $header $netlist [dict get $settings trim] $tag} banks options]
    set slicechar::waveforms {}
    if {$status != 0} {
        return -options $options $banks
    }
    set path [file join $folder beam_model_$corner$tag.txt]
    write_parameters $path [dict merge $settings $mixer] $banks $map
    puts "model: parameters written to $path"
    return $path
}

# characterise, write the parameter file, run the model and print its figures
# settings: corner f_if trim rf_amplitude. transistor: phases of codes 0 to 7.
proc model::bench {folder header netlist settings map transistor} {
    set started [clock milliseconds]

    # block runs, parameter file and model
    set path [element $folder $header $netlist $settings $map]
    set results [run [build $folder] $path]

    # per-code table and figures
    set relative [measure::relative_phases [lrange [lmap result $results {lindex $result 0}] 0 7]]
    set transistor_relative [measure::relative_phases $transistor]
    puts "model: code  bank  model (deg)  transistors (deg)"
    for {set code 0} {$code < 8} {incr code} {
        puts [format "model: %4d  %4d  %11.2f  %17.2f" $code [lindex [dict get $map $code] 0] \
            [lindex $relative $code] [lindex $transistor_relative $code]]
        puts [format "model_phase_code%d_deg = %.3f" $code [lindex $relative $code]]
    }
    set figures [figures $results $transistor]
    puts [format "model: largest difference at code %d" [dict get $figures agreement_code]]
    puts [format "model_rms_phase_err_deg = %.3f" [dict get $figures rms_phase]]
    puts [format "model_rms_amp_err_db = %.3f" [dict get $figures rms_amp]]
    puts [format "model_agreement_deg = %.3f" [dict get $figures agreement]]
    puts [format "model: %.1f s of wall time for the block runs and the model" \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $figures
}

# header of the same corner without the mismatch draw
# signoff loads the kit's _mismatch sections in a sample, and the nominal
# sections carry the same names without the suffix. Every other line stays.
proc model::nominal_header {text} {
    set count [regsub -all -line {^(\.lib\s+\S+\s+\w+)_mismatch\s*$} $text {\1} nominal]
    if {$count == 0} {
        error "model: the header loads no mismatch section, so it carries no draw to take out"
    }
    if {[regexp -line {^.*_mismatch.*$} $nominal line]} {
        error "model: the header keeps a mismatch section in '$line'"
    }
    return "* nominal element\n$nominal"
}

# null of two model elements at phase codes 0 and 16
# first and second are model outputs from read_output.
proc model::null_depth {first second} {
    foreach results [list $first $second] {
        if {[llength $results] != 32} {
            error "model: [llength $results] phase codes, not 32"
        }
    }
    return [measure::null_depth_db [lindex $first 0] [lindex $first 16] [lindex $second 0] [lindex $second 16]]
}
