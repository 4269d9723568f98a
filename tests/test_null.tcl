# Null bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tests harness.tcl]

# known phasors
# Sample: 1 mV at 0 deg and at 183 deg. Nominal: 1.1 mV at 0 and 180 deg.
# Nominal turned: |1 - 1.1| = 0.1 against 2.1, 26.44 dB.
# Sample turned: |1.1 + 1 at 183 deg| = 0.11408 against 2.1, 25.30 dB.
puts "null depth of known phasors"
set sample [model::read_output [read_case null_sample.txt] $model::null_codes]
set nominal [model::read_output [read_case null_nominal.txt] $model::null_codes]
lassign [model::null_depth $sample $nominal] depth turned limited
expect_near "shallower null, sample turned" $depth 25.300 0.002
expect_equal "sample element turned" $turned first
expect_equal "resolved" $limited 0
lassign [model::null_depth $nominal $sample] depth turned limited
expect_near "elements swapped" $depth 25.300 0.002
expect_equal "sample element turned, now second" $turned second
lassign [measure::null_depth_db {0 1.0} {180 1.0} {0 1.1} {180 1.1}] depth
expect_near "amplitude error alone" $depth [expr {20.0 * log10(2.1 / 0.1)}] 1e-9
lassign [measure::null_depth_db {0 1.0} {185 1.0} {0 1.0} {180 1.0}] depth turned
expect_near "5 deg phase error alone" $depth [expr {20.0 * log10(2.0 / (2.0 * sin(2.5 * acos(-1.0) / 180.0)))}] 1e-9
expect_equal "5 deg error found on the first" $turned first
lassign [measure::null_depth_db {0 1.0} {180 1.0} {0 1.0} {185 1.0}] depth turned
expect_equal "5 deg error found on the second" $turned second
lassign [measure::null_depth_db {40 2e-3} {-140 2e-3} {40 2e-3} {-140 2e-3}] depth turned limited
expect_near "identical elements read the ceiling" $depth 120.0 1e-9
expect_equal "ceiling flagged" $limited 1

# model run on the null's phase codes
# The parameter file lists codes 0 and 16 and holds bank 0 alone. The two
# codes share the bank, so they lie exactly half a turn apart and two equal
# elements cancel to the ceiling.
puts "model on the null codes"
set folder [file join [pwd] build test_null]
file mkdir $folder
set binary [model::build $folder]
set element [model::run $binary [file join $::harness_cases null_params.txt]]
expect_equal "two phasors" [llength $element] 2
expect_near "code 16 half a turn from code 0" \
    [measure::wrap_deg [expr {[lindex $element 1 0] - [lindex $element 0 0]}]] 180.0 1e-4
expect_equal "equal magnitudes" [lindex $element 0 1] [lindex $element 1 1]
lassign [model::null_depth $element $element] depth turned limited
expect_near "equal elements read the ceiling" $depth 120.0 1e-9
expect_equal "ceiling flagged on the model" $limited 1
expect_error "bank 0 absent" [list model::run $binary [file join $::harness_cases null_params_no_bank.txt]]
expect_error "parameter file of every code" [list model::null_depth \
    [model::run $binary [file join $::harness_cases model_ideal.txt]] $element]

# zero and garbled inputs
puts "broken phasors"
expect_error "dead element in the model output" {model::read_output [read_case null_dead.txt] $model::null_codes}
expect_error "garbled model output" {model::read_output [read_case null_garbled.txt] $model::null_codes}
expect_error "null output read as all 32 codes" {model::read_output [read_case null_sample.txt]}
expect_error "code 16 missing from the output" {
    model::read_output [regsub -line {^model_code 16 .*$} [read_case null_sample.txt] ""] $model::null_codes
}
expect_error "zero magnitude" {measure::null_depth_db {0 1.0} {180 0.0} {0 1.0} {180 1.0}}
expect_error "negative magnitude" {measure::null_depth_db {0 1.0} {180 1.0} {0 -1.0} {180 1.0}}
expect_error "garbled phase" {measure::null_depth_db {0 1.0} {18O 1.0} {0 1.0} {180 1.0}}
expect_error "nan magnitude" {measure::null_depth_db {0 1.0} {180 1.0} {0 nan} {180 1.0}}
expect_error "phasor of three numbers" {measure::null_depth_db {0 1.0 2.0} {180 1.0} {0 1.0} {180 1.0}}
expect_error "no coherent sum" {measure::null_depth_db {0 1.0} {180 1.0} {180 1.0} {0 1.0}}
expect_error "one code" {model::null_depth [lrange $sample 0 0] $nominal}
expect_error "one code on the second element" {model::null_depth $sample [lrange $nominal 1 1]}
expect_error "three codes" {model::null_depth [list {*}$sample {0 1.0}] $nominal}

# nominal header from the sample's
puts "nominal header"
expect_equal "mismatch sections dropped" [model::nominal_header [read_case header_sample.spice]] \
    [string trimright [read_case header_nominal.spice] \n]\n
expect_error "header without a draw" {model::nominal_header [read_case header_no_draw.spice]}
expect_error "unknown mismatch section kept" {model::nominal_header [read_case header_odd_section.spice]}
expect_error "empty header" {model::nominal_header ""}

finish
