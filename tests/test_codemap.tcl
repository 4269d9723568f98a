# Code map tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl codemap.tcl]
source [file join $root tests harness.tcl]

# an ideal slice with a fixed part of 2 units per side
# The plan gives 1.0 deg RMS for this slice; the codes must rise with the step.
set cases [file join $root tests cases]
set phases [read_characterisation [file join $cases slice_ideal_f2.csv]]
lassign [choose_map $phases] codes error
expect_near "map error of the ideal slice" $error 1.0 0.05
expect_equal "map codes rise" [lsort -integer $codes] $codes
expect_equal "map ends" [list [lindex $codes 0] [lindex $codes end]] {0 31}

# a slice whose phase falls with the code gets the codes in falling order
set falling [dict create]
dict for {code phase} $phases {
    dict set falling [expr {31 - $code}] $phase
}
lassign [choose_map $falling] codes
expect_equal "map of a reversed bank" [lsort -integer -decreasing $codes] $codes

expect_error "characterisation with 20 codes" {read_characterisation [file join $cases slice_cut.csv]}
expect_error "missing characterisation" {read_characterisation [file join $cases no_such_slice.csv]}

finish
