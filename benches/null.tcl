# Null of two model elements

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]
source [file join $element::root tcl model.tcl]

set folder [element::setting DIR]
set corner [element::setting CORNER]
set netlist [element::setting NETLIST]
set started [clock milliseconds]

# Both elements run at mid trim, because the trim search needs element
# transients that would make this bench as long as the phase bench. Only the
# null's phase codes are characterised and modelled.
set settings [dict create corner $corner f_if 75e6 trim 4 rf_amplitude 0.02 codes $model::null_codes]

# phase code map
puts "null: $corner, control logic for the phase code map"
set map [dict get [element::ctrl [element::build_ctrl $folder] ""] map]
foreach code $model::null_codes {
    lassign [dict get $map $code] bank quad
    puts "null: phase code $code is bank code $bank in quadrant $quad"
}

# headers of the two elements
set sample_header [element::setting HEADER]
set channel [open $sample_header r]
set text [read $channel]
close $channel
if {[element::sample_run]} {
    set nominal_header [file join $folder header_nominal.spice]
    set channel [open $nominal_header w]
    puts -nonewline $channel [model::nominal_header $text]
    close $channel
    puts "null: mismatch sample [element::setting SEED] against the nominal element at $corner"
    set names {sample nominal}
} else {
    if {[regexp {_mismatch} $text]} {
        error "null: the nominal run's header loads mismatch sections"
    }
    set nominal_header $sample_header
    puts "null: nominal run, so both elements are nominal"
    set names {first second}
}

# block runs and model of each element
set binary [model::build $folder]
set sample_results [model::run $binary [model::element $folder $sample_header $netlist $settings $map]]
if {[element::sample_run]} {
    set nominal_results [model::run $binary [model::element $folder $nominal_header $netlist $settings $map _nominal]]
} else {
    set nominal_results $sample_results
}

# phasors and null
puts "null: element  code  phase (deg)  magnitude (V)"
foreach name $names results [list $sample_results $nominal_results] {
    foreach code $model::null_codes phasor $results {
        puts [format "null: %7s  %4d  %11.3f  %13.4e" $name $code {*}$phasor]
    }
}
lassign [model::null_depth $sample_results $nominal_results] depth turned limited
set element [lindex $names [expr {$turned eq "second"}]]
puts "null: shallower null with the $element element at 180 degrees"
if {$limited} {
    puts "null: the elements cancel below the model's print resolution, so the depth is its ceiling"
}
puts [format "null_depth_db = %.2f" $depth]

# CPU of this bench and of the runs that it waited for
set channel [open /proc/self/stat r]
set stat [read $channel]
close $channel
lassign [lrange [string range $stat [expr {[string last ")" $stat] + 2}] end] 11 14] user system child_user child_system
set ticks [exec getconf CLK_TCK]
puts [format "null: %.1f s of wall time, %.1f s of CPU" [expr {([clock milliseconds] - $started) / 1000.0}] \
    [expr {double($user + $system + $child_user + $child_system) / $ticks}]]
