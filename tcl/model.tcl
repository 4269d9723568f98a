# Model parameters and model runs

package require Tcl 8.6

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable f_lo 2.4e9
    variable r_source 50.0
    variable rapp_smoothness 2.0
    variable rapp_saturation 1000.0
    variable null_codes {0 16}
    variable low_if 1e6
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

# slice characterised at this corner and the searched trim code
# Returns a dict from bank code to v_ca, v_cb and cs_ff, for the bank codes
# asked for (every code when the list is empty). The buses are held at 0 V. In
# the element each bus carries the packets of four elements, so a 3/4
# capacitor leaves o near the bus level and not near its own, and the residue
# it keeps after z no longer favours the small side of a code.
proc model::characterise {folder header netlist trim banks {tag ""}} {
    set slicechar::trim $trim
    set slicechar::buses ground
    set status [catch {
        set banks [slicechar::bank_list $banks]
        slicechar::deck $header $netlist $banks
    } deck options]
    set slicechar::buses capacitor
    if {$status != 0} {
        return -options $options $deck
    }
    set log [ngspice $folder model_slice$tag $deck]
    set names {}
    foreach bank $banks {
        foreach name {vca vcb charge level zca zcb zcharge zlevel} {
            lappend names $name$bank
        }
    }
    set values [slicechar::read_measurements $log $names]
    set results [dict create]
    foreach bank $banks {
        dict set results $bank [slicechar::code_result $values $bank $slicechar::input]
    }
    return $results
}

# phase codes that a run asks for, every code when the list is empty
proc model::code_list {codes} {
    if {[llength $codes] == 0} {
        for {set code 0} {$code < 32} {incr code} {
            lappend codes $code
        }
        return $codes
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "model: phase code '$code' is not one of 0 to 31"
        }
    }
    if {[llength [lsort -unique -integer $codes]] != [llength $codes]} {
        error "model: phase codes '$codes' repeat a code"
    }
    return $codes
}

# bank codes that the phase codes use, in the order of first use
proc model::banks_of {codes map} {
    set banks {}
    foreach code [code_list $codes] {
        if {![dict exists $map $code]} {
            error "model: phase code $code is not in the map"
        }
        set bank [lindex [dict get $map $code] 0]
        if {$bank ni $banks} {
            lappend banks $bank
        }
    }
    return $banks
}

# write the parameter file of one corner
# settings: corner f_if trim r_on_ohm c_bb_f rf_amplitude, and rapp_smoothness
# with rapp_saturation once a compression fit exists. With codes in settings,
# the file lists those phase codes and holds only the banks they use.
# banks: bank code to its characterisation. map: phase code to {bank quad}.
proc model::write_parameters {path settings banks map} {
    variable f_lo
    variable r_source
    variable rapp_smoothness
    variable rapp_saturation
    if {[dict exists $settings rapp_smoothness] && [dict exists $settings rapp_saturation]} {
        set smoothness [dict get $settings rapp_smoothness]
        set saturation [dict get $settings rapp_saturation]
        set note [list "# Rapp compression fitted to the transistor power sweep at this corner."]
    } else {
        set smoothness $rapp_smoothness
        set saturation $rapp_saturation
        set note [list "# No compression fit in this run, so the Rapp saturation level lies far above any" \
            "# RF level of the benches and the model does not compress."]
    }
    if {[dict exists $settings codes]} {
        if {[llength [dict get $settings codes]] == 0} {
            error "model: the phase code list is empty"
        }
        set codes [code_list [dict get $settings codes]]
        set needed [lsort -integer [banks_of $codes $map]]
    } else {
        set codes [code_list {}]
        set needed $codes
        if {[dict size $banks] != 32} {
            error "model: [dict size $banks] characterised bank codes, not 32"
        }
        if {[dict size $map] != 32} {
            error "model: [dict size $map] phase codes in the map, not 32"
        }
    }
    foreach bank $needed {
        if {![dict exists $banks $bank]} {
            error "model: bank code $bank was not characterised"
        }
    }
    set lines [list "# Beam element model parameters at [dict get $settings corner]" {*}$note \
        [format "f_lo_hz %.6e" $f_lo] \
        [format "f_if_hz %.6e" [dict get $settings f_if]] \
        [format "r_source_ohm %.3f" $r_source] \
        [format "r_on_ohm %.4f" [dict get $settings r_on_ohm]] \
        [format "c_bb_f %.4e" [dict get $settings c_bb_f]] \
        "trim_code [dict get $settings trim]" \
        [format "input_v %.4f" $slicechar::input] \
        [format "rf_amplitude_v %.4f" [dict get $settings rf_amplitude]] \
        [format "rapp_smoothness %.4f" $smoothness] \
        [format "rapp_saturation_v %.4f" $saturation]]
    if {[dict exists $settings codes]} {
        lappend lines "# phase codes that the model runs, their count first" \
            "phase_codes [llength $codes] [join $codes]"
    }
    lappend lines "# bank code, alpha-side and 1-alpha-side voltage, sampled capacitance"
    foreach code $needed {
        set bank [dict get $banks $code]
        lappend lines [format "bank %d %.6e %.6e %.4e" $code [dict get $bank v_ca] [dict get $bank v_cb] \
            [expr {[dict get $bank cs_ff] * 1e-15}]]
    }
    lappend lines "# phase code, bank code, one-hot quadrant"
    foreach code $codes {
        lassign [dict get $map $code] bank quad
        lappend lines "phase $code $bank $quad"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# copy of a parameter file at another IF
# Every other line stays, so the copy runs the same characterised element.
proc model::at_if {path f_if target} {
    if {![slicechar::finite $f_if] || $f_if <= 0.0} {
        error "model: IF '$f_if' is not a positive number"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line {^f_if_hz\s.*$} $text [format "f_if_hz %.6e" $f_if] text]
    if {$count != 1} {
        error "model: $path holds $count IF lines, not one"
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

# compile the model
proc model::build {folder} {
    variable root
    set binary [file join $folder beam_model.vvp]
    exec iverilog -g2012 -o $binary [file join $root model beam_model.sv]
    return $binary
}

# read the model's output
# Returns a list of {phase_deg magnitude} in the order of codes, every phase
# code when the list is empty. The output must hold those codes and no other.
proc model::read_output {output {codes ""}} {
    set wanted [code_list $codes]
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
    foreach code $wanted {
        if {![dict exists $codes $code]} {
            error "model: the model printed no phase code $code"
        }
    }
    if {[dict size $codes] != [llength $wanted]} {
        error "model: the model printed [dict size $codes] phase codes, not [llength $wanted]"
    }
    set results {}
    foreach code $wanted {
        lappend results [dict get $codes $code]
    }
    return $results
}

# phase codes that a parameter file lists, every code without a list
proc model::listed_codes {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line {^phase_codes\s.*$} $text]
    if {[llength $lines] == 0} {
        return [code_list {}]
    }
    set codes [lassign [lindex $lines 0] - count]
    if {[llength $lines] > 1 || ![string is integer -strict $count] || $count != [llength $codes] || $count == 0} {
        error "model: garbled phase code list in $path"
    }
    return [code_list $codes]
}

# run the model on one parameter file
proc model::run {binary path} {
    if {[catch {exec vvp -n $binary +params=$path 2>@1} output]} {
        error "model: vvp failed on $path: $output"
    }
    return [read_output $output [listed_codes $path]]
}

# RF node amplitude per volt of source, from the model's first line
proc model::node_gain {binary path} {
    if {[catch {exec vvp -n $binary +params=$path 2>@1} output]} {
        error "model: vvp failed on $path: $output"
    }
    if {![regexp {RF node (\S+) V} $output -> node] || ![slicechar::finite $node] || $node <= 0.0} {
        error "model: no RF node in the output on $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^rf_amplitude_v\s+(\S+)\s*$} $text -> amplitude]
            || ![slicechar::finite $amplitude] || $amplitude <= 0.0} {
        error "model: no RF amplitude in $path"
    }
    return [expr {$node / $amplitude}]
}

# read the model's level sweep
# Returns {levels_dbm gains_db}, the gain being the output over the source amplitude.
proc model::read_sweep {output} {
    set levels {}
    set gains {}
    foreach line [split $output \n] {
        if {[string match FATAL* $line] || [string match *ERROR* $line]} {
            error "model: $line"
        }
        if {![regexp {^model_level\s} $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "model: garbled line '$line'"
        }
        lassign $line - level amplitude magnitude
        if {![slicechar::finite $level] || ![slicechar::finite $amplitude] || ![slicechar::finite $magnitude]
                || $amplitude <= 0.0 || $magnitude <= 0.0} {
            error "model: garbled line '$line'"
        }
        lappend levels $level
        lappend gains [expr {20.0 * log10($magnitude / $amplitude)}]
    }
    if {[llength $levels] < 100} {
        error "model: the level sweep printed [llength $levels] levels, too few for a sweep"
    }
    return [list $levels $gains]
}

# run the model's level sweep on one parameter file
proc model::run_sweep {binary path} {
    if {[catch {exec vvp -n $binary +params=$path +sweep 2>@1} output]} {
        error "model: vvp failed on $path: $output"
    }
    return [read_sweep $output]
}

# model figures against the ideal steps and the transistor codes
# results covers every phase code. transistor holds the phases of phase codes
# 0 to 7 from the sweep.
proc model::figures {results transistor} {
    if {[llength $results] != 32} {
        error "model: the figures need all 32 phase codes, not [llength $results]"
    }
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
# settings: corner f_if trim rf_amplitude, and codes to run only those phase
# codes. The tag keeps the decks and the file of a second element apart from
# the first.
proc model::element {folder header netlist settings map {tag ""}} {
    set corner [dict get $settings corner]
    puts "model: mixer switch and hold capacitance at $corner$tag"
    set mixer [mixer $folder $header $netlist [dict get $settings f_if] $tag]
    puts [format "model: R_on %.2f ohm, C_BB %.3f pF" [dict get $mixer r_on_ohm] [expr {[dict get $mixer c_bb_f] * 1e12}]]
    set banks {}
    if {[dict exists $settings codes]} {
        set banks [banks_of [dict get $settings codes] $map]
        puts "model: slice characterisation of bank codes $banks at trim code [dict get $settings trim]"
    } else {
        puts "model: slice characterisation at trim code [dict get $settings trim]"
    }
    set banks [characterise $folder $header $netlist [dict get $settings trim] $banks $tag]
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
    set binary [build $folder]
    set results [run $binary $path]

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

    # same element at the low end of the IF band
    variable low_if
    set low [run $binary [at_if $path $low_if [file rootname $path]_low_if.txt]]
    set low_figures [figures $low $transistor]
    dict set figures rms_phase_low_if [dict get $low_figures rms_phase]
    puts [format "model: largest difference at code %d" [dict get $figures agreement_code]]
    puts [format "model_rms_phase_err_deg = %.3f" [dict get $figures rms_phase]]
    puts [format "model_rms_phase_err_1mhz_deg = %.3f" [dict get $figures rms_phase_low_if]]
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
# first and second are model outputs from read_output for the null codes.
proc model::null_depth {first second} {
    variable null_codes
    foreach results [list $first $second] {
        if {[llength $results] != [llength $null_codes]} {
            error "model: [llength $results] phase codes, not the [llength $null_codes] of $null_codes"
        }
    }
    return [measure::null_depth_db {*}$first {*}$second]
}
