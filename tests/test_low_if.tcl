# Low-IF phase tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl low_if.tcl]
source [file join $root tests harness.tcl]

# levels of A cos(phase + rf_phase) plus an offset
proc levels {phase amplitude offset} {
    set levels {}
    foreach rf {0 90 180 270} {
        lappend levels [expr {$offset + $amplitude * cos(($phase + $rf) * $measure::pi / 180.0)}]
    }
    return $levels
}

puts "phase of a DC output"
foreach phase {12.5 -77.0 100.0 170.0} {
    expect_near "phase $phase deg with an offset" [lowif::phase_deg {*}[levels $phase 0.01 0.3]] $phase 1e-9
}
expect_near "phase 0 with no offset" [lowif::phase_deg {*}[levels 0.0 2e-3 0.0]] 0.0 1e-9
lassign [levels 30.0 0.01 0.0] at_0 at_90 at_180 at_270
expect_near "90 and 270 swapped turn the sign" [lowif::phase_deg $at_0 $at_270 $at_180 $at_90] -30.0 1e-9
expect_near "0 and 180 swapped mirror the phase" [lowif::phase_deg $at_180 $at_90 $at_0 $at_270] 150.0 1e-9
expect_error "output that ignores the RF phase" {lowif::phase_deg 0.1 0.1 0.1 0.1}
expect_error "garbled level" {lowif::phase_deg 0.1 0.2x 0.3 0.4}
expect_error "level of nan" {lowif::phase_deg 0.1 nan 0.3 0.4}
expect_error "three levels" {lowif::phase_deg 0.1 0.2 0.3}

puts "mean over whole periods"
set times {}
set values {}
for {set step 0} {$step <= 500} {incr step} {
    set time [expr {$step * 1e-12}]
    lappend times $time
    lappend values [expr {0.25 + 0.1 * sin(2.0 * $measure::pi * 2.4e9 * $time)}]
}
expect_near "mean of a ripple over whole periods" [lowif::level $times $values 0.0 [expr {1.0 / 2.4e9}]] 0.25 1e-5
expect_error "window outside the samples" {lowif::level $times $values 0.0 1e-9}

finish
