# Noise estimate tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl noise.tcl]
source [file join $root tests harness.tcl]

set source_t0 [expr {4.0 * 1.380649e-23 * 290.0 * 50.0}]

# front end from the held phases
# Each phase of the case log holds the source at unit gain with a quarter of
# its noise from the devices, so the factor is 1.25.
puts "front end held in each phase"
set held [noise::read_log [read_case noise_held.log] {device_density held_gain}]
set phase [list [dict get $held device_density] [dict get $held held_gain]]
expect_near "device density read" [lindex $phase 0] 2.00194105e-19 1e-27
expect_near "four equal phases" [noise::front_factor [list $phase $phase $phase $phase]] 1.25 1e-6
set strong [list [expr {0.5 * $source_t0}] 1.0]
set weak [list [expr {0.125 * $source_t0}] 0.5]
expect_near "unequal phases" [noise::front_factor [list $strong $weak]] 1.5 1e-9
expect_near "unequal phases swapped" [noise::front_factor [list $weak $strong]] 1.5 1e-9
expect_near "noiseless devices" [noise::front_factor [list {0.0 0.8} {0.0 0.9}]] 1.0 1e-12

# sampled kT/C
# 1 pF at T0, sampled at twice 2.4 GHz, with a baseband gain of 0.5 gives
# 1 / (16 C f_LO R_s G^2) = 25/12.
puts "sampled kT/C"
set sampled [dict get [noise::read_log [read_case noise_sampled.log] c_sampled] c_sampled]
expect_near "kT/C density" [noise::ktc_density $sampled 290.0 4.8e9] [expr {2.0 * 1.380649e-23 * 290.0 / 4.8e-3}] 1e-30
expect_near "kT/C factor" [noise::ktc_factor $sampled 290.0 2.4e9 0.5] [expr {25.0 / 12.0}] 1e-9
expect_near "kT/C factor at twice the temperature" [noise::ktc_factor $sampled 580.0 2.4e9 0.5] [expr {25.0 / 6.0}] 1e-9
expect_near "kT/C factor at twice the capacitance" [noise::ktc_factor 2e-12 290.0 2.4e9 0.5] [expr {25.0 / 24.0}] 1e-9

# whole estimate
# 10 log10(1.25 + 25/12) = 5.229 dB; the baseband gains 0.4 and 0.6 average to 0.5.
# At 0.1 to the output, sqrt(3.333 x 2 x 4 k T0 50 ohm) x 0.1 is 0.2311 nV/sqrt(Hz).
puts "whole estimate"
expect_near "noise figure" [noise::figure_db 1.25 [expr {25.0 / 12.0}]] 5.2288 1e-4
set phases [list $phase $phase $phase $phase]
set figures [noise::estimate $phases $sampled 290.0 2.4e9 0.1 0.4 0.6]
expect_near "nf_db" [dict get $figures nf_db] 5.2288 1e-4
expect_near "nf_front_db" [dict get $figures nf_front_db] 0.9691 1e-4
expect_near "ktc_share" [dict get $figures ktc_share] [expr {(25.0 / 12.0) / (1.25 + 25.0 / 12.0)}] 1e-9
expect_near "g_c_db" [dict get $figures g_c_db] -20.0 1e-9
expect_near "g_bb_db" [dict get $figures g_bb_db] [expr {20.0 * log10(0.5)}] 1e-9
expect_near "c_sampled_ff" [dict get $figures c_sampled_ff] 1000.0 1e-6
expect_near "output noise" [dict get $figures output_noise_nv_rthz] 0.23105 1e-5
set swapped [noise::estimate $phases $sampled 290.0 2.4e9 0.1 0.6 0.4]
expect_near "baseband gains swapped" [dict get $swapped nf_db] 5.2288 1e-4

# gain from a window of a run
puts "gain from a run"
set times {}
set values {}
for {set index 0} {$index <= 400} {incr index} {
    set time [expr {$index * 1e-9 / 400.0}]
    lappend times $time
    lappend values [expr {0.01 * cos(2.0 * acos(-1.0) * 1e9 * $time + 0.3)}]
}
expect_near "half the EMF" [noise::gain $times $values 1e9 0.0 1e-9 0.02] 0.5 1e-4

# broken inputs
puts "broken inputs"
expect_error "garbled gain" {noise::read_log [read_case noise_held_garbled.log] {device_density held_gain}}
expect_error "nan density" {noise::read_log [read_case noise_held_nan.log] {device_density held_gain}}
expect_error "missing gain" {noise::read_log [read_case noise_held_no_gain.log] {device_density held_gain}}
expect_error "empty log" {noise::read_log "" {c_sampled}}
expect_error "printed twice" {noise::read_log "c_sampled = 1e-12\nc_sampled = 2e-12" {c_sampled}}
set negative [dict get [noise::read_log [read_case noise_sampled_negative.log] c_sampled] c_sampled]
expect_error "negative capacitance" {noise::estimate $phases $negative 290.0 2.4e9 0.1 0.5 0.5}
expect_error "zero capacitance" {noise::ktc_factor 0.0 290.0 2.4e9 0.5}
expect_error "zero baseband gain" {noise::estimate $phases $sampled 290.0 2.4e9 0.1 0.0 0.5}
expect_error "negative conversion gain" {noise::estimate $phases $sampled 290.0 2.4e9 -0.1 0.5 0.5}
expect_error "zero held gain" {noise::front_factor [list $phase {1e-19 0.0}]}
expect_error "negative device density" {noise::front_factor [list {-1e-19 1.0}]}
expect_error "no phase" {noise::front_factor {}}
expect_error "zero source amplitude" {noise::gain $times $values 1e9 0.0 1e-9 0.0}
expect_error "dead output" {noise::gain $times [lrepeat [llength $times] 0.0] 1e9 0.0 1e-9 0.02}

finish
