# Compression fit tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tcl compress.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set folder [file join [pwd] build test_compress]
file mkdir $folder

# source amplitude of an available power
puts "source amplitude"
expect_near "0 dBm from 50 ohm" [compress::source_amplitude 0] 0.632456 1e-5
expect_near "-20 dBm from 50 ohm" [compress::source_amplitude -20] 0.0632456 1e-6
expect_error "level not a number" {compress::source_amplitude x}

# known Rapp curve
puts "Rapp fit"
set rows [measure::read_table [file join $cases compress_rapp.txt] 2]
set amplitudes [measure::column $rows 0]
set compressions [measure::column $rows 1]
set fit [compress::fit $amplitudes $compressions]
expect_near "smoothness of a known curve" [dict get $fit smoothness] 1.5 0.01
expect_near "saturation of a known curve" [dict get $fit saturation] 0.6 0.002
expect_near "residual of a known curve" [dict get $fit residual] 0.0 1e-3
set fit [compress::fit [lreverse $amplitudes] [lreverse $compressions]]
expect_near "smoothness in reverse order" [dict get $fit smoothness] 1.5 0.01
expect_near "saturation in reverse order" [dict get $fit saturation] 0.6 0.002

# added error shows in the residual
set bent {}
set sign 1.0
foreach value $compressions {
    lappend bent [expr {$value + 0.1 * $sign}]
    set sign [expr {-$sign}]
}
expect_near "residual of a curve 0.1 dB off either way" [dict get [compress::fit $amplitudes $bent] residual] 0.1 0.03

# broken sweeps
puts "broken sweeps"
expect_error "garbled compression" {measure::read_table [file join $cases compress_rapp_garbled.txt] 2}
expect_error "two levels" {compress::fit {0.1 0.5} {0.0 1.5}}
expect_error "lists of unequal length" {compress::fit {0.1 0.3 0.5} {0.0 1.5}}
expect_error "negative amplitude" {compress::fit {0.1 -0.3 0.5} {0.0 0.5 1.5}}
expect_error "compression not a number" {compress::fit {0.1 0.3 0.5} {0.0 nan 1.5}}
expect_error "short of 1 dB" {compress::fit [lrange $amplitudes 0 3] [lrange $compressions 0 3]}
expect_error "sign turned" {compress::fit $amplitudes [lmap value $compressions {expr {-$value}}]}

# P1dB finder on a gain curve with its 1 dB point at +2 dBm
puts "P1dB finder"
set rows [measure::read_table [file join $cases compress_gain.txt] 2]
set levels [measure::column $rows 0]
set gains [measure::column $rows 1]
expect_near "rising levels" [compress::p1db $levels $gains] 2.0 1e-6
expect_near "falling levels" [compress::p1db [lreverse $levels] [lreverse $gains]] 2.0 1e-6
expect_near "gain 3 dB higher everywhere" [compress::p1db $levels [lmap gain $gains {expr {$gain + 3.0}}]] 2.0 1e-6
expect_error "never 1 dB down" {compress::p1db [lrange $levels 0 4] [lrange $gains 0 4]}
expect_error "one level" {compress::p1db {0} {-19}}
expect_error "level twice" {compress::p1db {-10 0 0 5} {-19 -19 -19.5 -22}}
expect_error "garbled gain" {compress::p1db {-10 0 5} {-19 abc -22}}

# model level sweep with a known Rapp factor
# With smoothness 2 the gain is 1 dB down where the RF node is
# (10^0.2 - 1)^(1/4) of the saturation level.
puts "model level sweep"
set binary [model::build $folder]
set output [exec vvp -n $binary +params=[file join $cases model_ideal.txt]]
regexp {RF node (\S+) V} $output -> node
set node_gain [expr {$node / 0.02}]
set channel [open [file join $cases model_ideal.txt] r]
set text [read $channel]
close $channel
set text [regsub -line {^rapp_saturation_v .*$} $text "rapp_saturation_v 0.3"]
set text [regsub -line {^rapp_smoothness .*$} $text "rapp_smoothness 2.0"]
set squeezed [file join $folder model_squeezed.txt]
set channel [open $squeezed w]
puts -nonewline $channel $text
close $channel
set source [expr {0.3 * pow(pow(10.0, 0.2) - 1.0, 0.25) / $node_gain}]
set wanted [expr {10.0 * log10($source * $source / 8.0 / 50.0 / 1e-3)}]
expect_near "RF node per volt of source" [model::node_gain $binary [file join $cases model_ideal.txt]] [expr {9.1037e-3 / 0.02}] 1e-4
expect_error "RF node from a broken file" [list model::node_gain $binary [file join $cases model_no_ron.txt]]
lassign [model::run_sweep $binary $squeezed] model_levels model_gains
expect_near "model P1dB with a known fit" [compress::p1db $model_levels $model_gains] $wanted 0.01
expect_error "model without compression" {compress::p1db {*}[model::run_sweep $binary [file join $cases model_ideal.txt]]}
expect_error "garbled sweep line" {model::read_sweep "model_level -30.000 2.0e-02\nmodel_level -29.95 2.0e-02 9.2e-04"}
expect_error "cut sweep" {model::read_sweep "model_level -30.000 2.0e-02 9.2e-04"}

# parameter file with the fit
puts "parameter file with the fit"
set banks [dict create]
set map [dict create]
for {set code 0} {$code < 32} {incr code} {
    dict set banks $code [dict create v_ca 0.01 v_cb 0.04 cs_ff 810.0]
    dict set map $code [list $code 1]
}
set written [file join $folder model_fitted.txt]
model::write_parameters $written [dict create corner test f_if 150e6 trim 4 r_on_ohm 6.5 c_bb_f 6.6e-12 \
    rf_amplitude 0.1 rapp_smoothness 1.25 rapp_saturation 0.45] $banks $map
set channel [open $written r]
set text [read $channel]
close $channel
expect_equal "smoothness written" [regexp -line {^rapp_smoothness 1.2500$} $text] 1
expect_equal "saturation written" [regexp -line {^rapp_saturation_v 0.4500$} $text] 1

finish
