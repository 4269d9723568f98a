# Slice characterisation tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches slice_char.tcl]
source [file join $root tests harness.tcl]

# phase and amplitude of known voltages
puts "phase and amplitude"
expect_near "phase of 10 and 30 mV" [slicechar::phase_deg 0.010 0.030] 18.4349 1e-3
expect_near "phase with the arguments swapped" [slicechar::phase_deg 0.030 0.010] 71.5651 1e-3
expect_near "phase of a negative alpha side" [slicechar::phase_deg -0.010 0.030] -18.4349 1e-3
expect_near "phase past 90 deg" [slicechar::phase_deg 0.030 -0.010] 108.4349 1e-3
expect_near "amplitude of 30 and 40 mV from 0.1 V" [slicechar::amplitude 0.030 0.040 0.1] 0.5 1e-9
expect_near "amplitude of a negative alpha side" [slicechar::amplitude -0.030 0.040 0.1] 0.5 1e-9
expect_error "phase of two empty capacitors" {slicechar::phase_deg 0.0 0.0}
expect_error "phase of a garbled voltage" {slicechar::phase_deg 0.01x 0.03}
expect_error "phase of a missing voltage" {slicechar::phase_deg "" 0.03}
expect_error "amplitude of nan" {slicechar::amplitude nan 0.03 0.1}
expect_error "amplitude with no input" {slicechar::amplitude 0.01 0.03 0.0}

# offsets of the 0 V twin come out of every figure
# The slice reads 25 and 5 mV, its twin -5 and -25 mV, so the signal is
# 30 mV on each side; 90 fC against 10 fC over a 0.1 V swing is 800 fF.
puts "twin subtraction"
set values [dict create vca3 0.025 vcb3 0.005 charge3 90e-15 level3 0.09 \
    zca3 -0.005 zcb3 -0.025 zcharge3 10e-15 zlevel3 -0.01]
set result [slicechar::code_result $values 3 0.1]
expect_near "alpha side less its twin" [dict get $result v_ca] 0.030 1e-12
expect_near "1-alpha side less its twin" [dict get $result v_cb] 0.030 1e-12
expect_near "phase after the twin" [dict get $result phase] 45.0 1e-9
expect_near "amplitude after the twin" [dict get $result amp] [expr {hypot(0.03, 0.03) / 0.1}] 1e-9
expect_near "sampled capacitance" [dict get $result cs_ff] 800.0 1e-6
expect_error "code without its twin" {slicechar::code_result [dict remove $values zca3] 3 0.1}
expect_error "code that was not measured" {slicechar::code_result $values 4 0.1}
expect_error "bb below its twin" {slicechar::code_result [dict replace $values level3 -0.02] 3 0.1}
expect_error "garbled charge" {slicechar::code_result [dict replace $values charge3 9O.0e-15] 3 0.1}

# smallest step, wherever it sits
puts "smallest step"
expect_equal "small step late" [slicechar::smallest_step {0 10 20 25 40}] {5 3}
expect_equal "small step early" [slicechar::smallest_step {0 5 20 30 40}] {5 1}
expect_equal "falling step" [slicechar::smallest_step {0 10 8 20}] {-2 2}
expect_error "one phase" {slicechar::smallest_step {12.0}}
expect_error "garbled phase" {slicechar::smallest_step {0 1O 20}}

# measurements from an ngspice log
puts "log reading"
set log {
  Measurements for Transient Analysis

vca0                =  4.768000e-03
vcb0                =  3.915300e-02
charge0             =   5.33871e-14 from=  8.47340e-10 to=  9.63508e-10
}
set found [slicechar::read_measurements $log {vca0 vcb0 charge0}]
expect_near "value read from the log" [dict get $found vcb0] 0.039153 1e-12
expect_near "integral read from the log" [dict get $found charge0] 5.33871e-14 1e-20
expect_error "measurement missing from the log" {slicechar::read_measurements $log {vca0 vca1}}
expect_error "failed measurement" {
    slicechar::read_measurements "$log\n .meas tran vca1 find v(xslice.ca) at=1n failed!\n" {vca0}
}
expect_error "garbled value" {slicechar::read_measurements "vca0 = 4.7e-3e\n" {vca0}}
expect_error "nan value" {slicechar::read_measurements "vca0 = nan\n" {vca0}}
expect_error "empty log" {slicechar::read_measurements "" {vca0}}

# arguments that cannot run
puts "arguments"
expect_equal "too few arguments" [slicechar::main {header.sp}] 2
expect_equal "unreadable header" [slicechar::main [list [file join $root no_such_header.sp] \
    [file join $root spice beam_slice.spice] [file join $root no_such_folder]]] 1

# deck shape
puts "deck"
set deck [slicechar::deck header.sp netlist.spice]
expect_equal "title line" [lindex [split $deck \n] 0] "* Slice characterisation"
expect_equal "one transient" [regexp -all -line {^\.tran } $deck] 1
expect_equal "measurements per code" [regexp -all -line {^\.meas tran \w+31 } $deck] 8
expect_equal "slice lines" [regexp -all -line {beam_slice$} $deck] 2
expect_equal "mid trim lines" [regexp -all -line {^vt2 t2source 0 \{vdd\}$} $deck] 1
expect_equal "capacitor on every bus" [regexp -all -line {^xc(z)?out\d \S+ 0 cap_cmim } $deck] 8
set slicechar::buses ground
set deck [slicechar::deck header.sp netlist.spice]
expect_equal "every bus at 0 V" [regexp -all -line {^v(z)?out\d (z)?out\d 0 0$} $deck] 8
expect_equal "no bus capacitor at 0 V" [regexp -all -line {^xc(z)?out} $deck] 0
set slicechar::buses floating
expect_error "unknown bus load" {slicechar::deck header.sp netlist.spice}
set slicechar::buses capacitor

finish
