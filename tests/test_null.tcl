# Null bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tests harness.tcl]

# known phasors
# Sample: 1 mV at 0 deg and at 183 deg. Nominal: 1.1 mV at 0 and 180 deg.
# Nominal turned: |1 - 1.1| = 0.1 against 2.1, 26.44 dB.
# Sample turned: |1.1 + 1 at 183 deg| = 0.11408 against 2.1, 25.30 dB.
puts "null depth of known phasors"
set sample [model::read_output [read_case null_sample.txt]]
set nominal [model::read_output [read_case null_nominal.txt]]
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

# zero and garbled inputs
puts "broken phasors"
expect_error "dead element in the model output" {model::read_output [read_case null_dead.txt]}
expect_error "garbled model output" {model::read_output [read_case null_garbled.txt]}
expect_error "zero magnitude" {measure::null_depth_db {0 1.0} {180 0.0} {0 1.0} {180 1.0}}
expect_error "negative magnitude" {measure::null_depth_db {0 1.0} {180 1.0} {0 -1.0} {180 1.0}}
expect_error "garbled phase" {measure::null_depth_db {0 1.0} {18O 1.0} {0 1.0} {180 1.0}}
expect_error "nan magnitude" {measure::null_depth_db {0 1.0} {180 1.0} {0 nan} {180 1.0}}
expect_error "phasor of three numbers" {measure::null_depth_db {0 1.0 2.0} {180 1.0} {0 1.0} {180 1.0}}
expect_error "no coherent sum" {measure::null_depth_db {0 1.0} {180 1.0} {180 1.0} {0 1.0}}
expect_error "sixteen codes" {model::null_depth [lrange $sample 0 15] $nominal}

# nominal header from the sample's
puts "nominal header"
expect_equal "mismatch sections dropped" [model::nominal_header [read_case header_sample.spice]] \
    [string trimright [read_case header_nominal.spice] \n]\n
expect_error "header without a draw" {model::nominal_header [read_case header_no_draw.spice]}
expect_error "unknown mismatch section kept" {model::nominal_header [read_case header_odd_section.spice]}
expect_error "empty header" {model::nominal_header ""}

finish
