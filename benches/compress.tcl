# Compression sweep, Rapp fit and model P1dB

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]
source [file join $element::root tcl model.tcl]
source [file join $element::root tcl compress.tcl]

# coarse time step, which moves no row by more than a tenth of its margin
# (Design failures, Looser time step for the CPU budget)
set element::step coarse

set folder [element::setting DIR]
set corner [element::setting CORNER]
puts "compress: $corner, control logic for the map of phase code 0"
set control [element::build_ctrl $folder]
set map [dict get [element::ctrl $control ""] map]
lassign [dict get $map 0] bank quad

# Run at the mid trim code, as the function bench does, because a trim search
# would add about 50 ns of element time.
set trim 4

# RF levels stepped in one transient
# The rig's RF source is set to zero and a current source of E/50 ohm drives
# the same node, which is the 50 ohm source with its EMF E stepped. Each level
# is read 3 ns after its step, where a window one IF period later reads within
# 0.034 dB of it at ss_hot, the slowest corner to settle.
set f_if [expr {$element::f_lo / 8.0}]
set period [expr {1.0 / $f_if}]
set f_rf [expr {$element::f_lo + $f_if}]
set first 7e-9
set settle 3e-9
set dwell [expr {$settle + $period}]
set levels {-6 4 7 10 13 16}
set envelope {}
set index 0
foreach level $levels {
    set amplitude [compress::source_amplitude $level]
    if {$index == 0} {
        lappend envelope 0 $amplitude
    } else {
        set step [expr {$first - $settle + $index * $dwell}]
        lappend envelope $step $previous [expr {$step + 50e-12}] $amplitude
    }
    set previous $amplitude
    incr index
}
set stop [expr {$first - $settle + [llength $levels] * $dwell}]
set lines [list "Venvelope envelope 0 pwl([join $envelope { }])" \
    "Vcarrier carrier 0 sin(0 1 $f_rf)" \
    "Brf 0 rf_sense i = v(envelope) * v(carrier) / 50"]
set deck [element::deck $folder sweep [dict create \
    params [dict create f_if $f_if rf_amp 0] \
    schedule [list [list 0 $bank $quad $trim]] \
    stop $stop start $first lines $lines \
    vectors {v(bbip)-v(bbin) v(rf)}]]
puts [format "compress: %d levels from %s to %s dBm in one transient of %.1f ns, trim code %d" \
    [llength $levels] [lindex $levels 0] [lindex $levels end] [expr {$stop * 1e9}] $trim]
element::run $folder [list $deck]

# gain and RF pin amplitude at each level
set rows [element::table $folder sweep 3]
set times [measure::column $rows 0]
set output [measure::column $rows 1]
set pin [measure::column $rows 2]
set gains {}
set pins {}
set index 0
foreach level $levels {
    set start [expr {$first + $index * $dwell}]
    set out [measure::magnitude [measure::dft_bin $times $output $f_if $start [expr {$start + $period}]]]
    lappend pins [measure::magnitude [measure::dft_bin $times $pin $f_rf $start [expr {$start + $period}]]]
    lappend gains [measure::ratio_db $out [compress::source_amplitude $level]]
    incr index
}

# block runs at this corner
puts "compress: mixer switch and hold capacitance at $corner"
set mixer [model::mixer $folder [element::setting HEADER] [element::setting NETLIST] $f_if]
puts "compress: slice characterisation of bank code $bank at trim code $trim"
set banks [model::characterise $folder [element::setting HEADER] [element::setting NETLIST] $trim [list $bank]]
set binary [model::build $folder]

# RF node of the model at the sweep's IF without compression
# The model runs phase code 0 alone, the code of the sweep and of the RF node.
set settings [dict merge $mixer [dict create corner $corner trim $trim codes {0} \
    rf_amplitude [compress::source_amplitude [lindex $levels 0]]]]
set path [file join $folder beam_model_${corner}_linear.txt]
model::write_parameters $path [dict merge $settings [dict create f_if $f_if]] $banks $map
set node_gain [model::node_gain $binary $path]

# compression against the model's linear RF node
# The model applies its Rapp factor to the RF node of its own small-signal
# input impedance, so the fit takes the node from the model and the gain from
# the transistors, and the model then follows the transistors' gain against
# the source level.
set nodes {}
set compressions {}
puts "compress: level (dBm)  gain (dB)  compression (dB)  RF pin (V)  model RF node (V)"
foreach level $levels gain $gains pin_amplitude $pins {
    set node [expr {$node_gain * [compress::source_amplitude $level]}]
    set compression [expr {[lindex $gains 0] - $gain}]
    lappend nodes $node
    lappend compressions $compression
    puts [format "compress: %12.1f  %9.3f  %16.3f  %10.4f  %17.4f" $level $gain $compression $pin_amplitude $node]
    set tag [string map {- m} $level]
    puts [format "sweep_gain_%sdbm_db = %.3f" $tag $gain]
    puts [format "sweep_compression_%sdbm_db = %.3f" $tag $compression]
}
puts [format "transistor_p1db_dbm = %.2f" [compress::p1db $levels $gains]]

# Rapp fit
set fit [compress::fit $nodes $compressions]
puts [format "compress: Rapp smoothness %.3f, saturation %.4f V, residual %.3f dB RMS" \
    [dict get $fit smoothness] [dict get $fit saturation] [dict get $fit residual]]
puts [format "rapp_smoothness = %.4f" [dict get $fit smoothness]]
puts [format "rapp_saturation_v = %.4f" [dict get $fit saturation]]
dict set settings rapp_smoothness [dict get $fit smoothness]
dict set settings rapp_saturation [dict get $fit saturation]

# model at the sweep's IF, against the transistors
set path [file join $folder beam_model_${corner}_sweep.txt]
model::write_parameters $path [dict merge $settings [dict create f_if $f_if]] $banks $map
puts [format "model_sweep_p1db_dbm = %.2f" [compress::p1db {*}[model::run_sweep $binary $path]]]

# model in band, at the IF of the gain row
# The fit holds the compression as a function of the RF node, so the model
# carries it to the higher input impedance and RF node of the band.
set path [file join $folder beam_model_$corner.txt]
model::write_parameters $path [dict merge $settings [dict create f_if [expr {$element::f_lo / 64.0}]]] $banks $map
puts "compress: parameters written to $path"
puts [format "p1db_dbm = %.2f" [compress::p1db {*}[model::run_sweep $binary $path]]]
puts [format "fit_residual_db = %.3f" [dict get $fit residual]]
