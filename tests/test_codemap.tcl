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

# two corners that want different codes: the map serves the worse one
# The second corner is the first with every phase pulled 1.5 deg toward the
# middle of the quadrant, so its ends run short; the map must spread to the
# outer codes and its worst error must be no more than each corner's own map
# allows on that corner.
set squeezed [dict create]
dict for {code phase} $phases {
    dict set squeezed $code [expr {$phase + ($phase < 45.0 ? 1.5 : -1.5)}]
}
foreach order {{first second} {second first}} {
    set corners [dict create]
    foreach name $order {
        dict set corners $name [expr {$name eq "first" ? $phases : $squeezed}]
    }
    lassign [choose_map_corners $corners] codes error
    lassign [worst_error $corners $codes] worst where
    expect_near "worst-corner error is the one returned ($order)" $worst $error 1e-9
    expect_equal "worst corner is the squeezed slice ($order)" $where second
    lassign [worst_error $corners [lindex [choose_map $phases] 0]] plain
    report [expr {$error <= $plain + 1e-9}] "map no worse than the first corner's own map ($order)" "$error against $plain"
}
expect_error "no corner to choose from" {choose_map_corners [dict create]}

# phase of one code from its two sides
set pi [expr {acos(-1.0)}]
expect_near "equal sides" [side_phase 0.02 0.02] 45.0 1e-9
expect_near "alpha side alone reads 90" [side_phase 0.02 0.0] 90.0 1e-9
expect_near "1-alpha side alone reads 0" [side_phase 0.0 0.02] 0.0 1e-9
expect_near "sides unequal" [side_phase 0.01 0.03] [expr {atan2(0.01, 0.03) * 180.0 / $pi}] 1e-9
expect_near "sides unequal, other order" [side_phase 0.03 0.01] [expr {atan2(0.03, 0.01) * 180.0 / $pi}] 1e-9
expect_error "both sides empty" {side_phase 0.0 0.0}
expect_error "garbled voltage" {side_phase 0.01x 0.02}

expect_error "characterisation with 20 codes" {read_characterisation [file join $cases slice_cut.csv]}
expect_error "missing characterisation" {read_characterisation [file join $cases no_such_slice.csv]}

finish
