# Measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tests harness.tcl]

set pi [expr {acos(-1.0)}]

# make a sampled cosine on an uneven time grid
proc cosine {amplitude frequency phase_deg start stop points} {
    global pi
    set times {}
    set values {}
    for {set n 0} {$n <= $points} {incr n} {
        # uneven steps, as a simulator writes them
        set fraction [expr {($n + 0.3 * sin(1.7 * $n)) / $points}]
        if {$n == 0} { set fraction 0.0 }
        if {$n == $points} { set fraction 1.0 }
        set time [expr {$start + $fraction * ($stop - $start)}]
        lappend times $time
        lappend values [expr {$amplitude * cos(2.0 * $pi * $frequency * $time + $phase_deg * $pi / 180.0)}]
    }
    return [list $times $values]
}

# single-bin DFT
lassign [cosine 0.3 75e6 40.0 0.0 [expr {2.0 / 75e6}] 4000] times values
set bin [measure::dft_bin $times $values 75e6 0.0 [expr {2.0 / 75e6}]]
expect_near "dft amplitude of a 0.3 V cosine" [measure::magnitude $bin] 0.3 1e-3
expect_near "dft phase of a cosine at +40 deg" [measure::angle_deg $bin] 40.0 0.1

lassign [cosine 0.3 75e6 -90.0 0.0 [expr {1.0 / 75e6}] 2000] times values
set bin [measure::dft_bin $times $values 75e6 0.0 [expr {1.0 / 75e6}]]
expect_near "dft phase of a sine is -90 deg" [measure::angle_deg $bin] -90.0 0.1

# window inside a longer record, with an offset that the bin must reject
lassign [cosine 0.1 37.5e6 10.0 0.0 [expr {3.0 / 37.5e6}] 6000] times values
set shifted {}
foreach value $values { lappend shifted [expr {$value + 0.5}] }
set bin [measure::dft_bin $times $shifted 37.5e6 [expr {1.0 / 37.5e6}] [expr {2.0 / 37.5e6}]]
expect_near "dft ignores a DC offset" [measure::magnitude $bin] 0.1 1e-3
expect_near "dft phase inside a later window" [measure::angle_deg $bin] 10.0 0.2

expect_error "dft window outside the record" {measure::dft_bin $times $values 37.5e6 0.0 1e-6}
expect_error "dft with unequal lists" {measure::dft_bin {0 1 2} {0 1} 1.0 0.0 1.0}
expect_error "dft with an empty window" {measure::dft_bin $times $values 37.5e6 1e-8 1e-8}

# phase relative to the code mean
# A clock-path delay adds the same offset to every code, so it must vanish.
set ideal {}
for {set n 0} {$n < 8} {incr n} { lappend ideal [expr {5.625 + 11.25 * $n}] }
set offset {}
foreach value $ideal { lappend offset [expr {$value + 37.0}] }
expect_near "a known clock-path offset gives no phase error" [measure::rms_phase_error $offset $ideal] 0.0 1e-9

set errors {1.0 -1.0 2.0 -2.0 0.0 0.0 3.0 -3.0}
set measured {}
foreach value $ideal error $errors { lappend measured [expr {$value + $error + 120.0}] }
expect_near "rms phase error of known errors" [measure::rms_phase_error $measured $ideal] [expr {sqrt(28.0 / 8.0)}] 1e-3

set wrapped {}
foreach value $measured { lappend wrapped [measure::wrap_deg [expr {$value + 170.0}]] }
expect_near "rms phase error across the 180 deg wrap" [measure::rms_phase_error $wrapped $ideal] [expr {sqrt(28.0 / 8.0)}] 1e-3
expect_error "rms phase error with a missing code" {measure::rms_phase_error {1 2 3} $ideal}

# amplitude relative to the code mean
set levels [measure::relative_db {1.0 2.0}]
expect_near "relative dB of the smaller" [lindex $levels 0] [expr {-10.0 * log10(2.0)}] 1e-9
expect_near "relative dB of the larger" [lindex $levels 1] [expr {10.0 * log10(2.0)}] 1e-9
expect_near "rms amplitude error of 1 and 2" [measure::rms_amplitude_error {1.0 2.0}] [expr {10.0 * log10(2.0)}] 1e-9
expect_error "amplitude of zero" {measure::relative_db {1.0 0.0}}

# upper sideband gives +90 deg from code 0 to code 8
# With the RF above the LO the IF keeps the sign of the RF phase; a lower
# sideband would turn the time axis round and read -90.
set period [expr {1.0 / 75e6}]
lassign [cosine 0.2 75e6 20.0 0.0 $period 2000] times code0
lassign [cosine 0.2 75e6 110.0 0.0 $period 2000] times code8
set phase0 [measure::angle_deg [measure::dft_bin $times $code0 75e6 0.0 $period]]
set phase8 [measure::angle_deg [measure::dft_bin $times $code8 75e6 0.0 $period]]
expect_near "quad step of the upper sideband" [measure::quad_step $phase0 $phase8] 90.0 0.2
expect_near "quad step with the codes swapped" [measure::quad_step $phase8 $phase0] -90.0 0.2
lassign [cosine 0.2 -75e6 20.0 0.0 $period 2000] times lower0
lassign [cosine 0.2 -75e6 110.0 0.0 $period 2000] times lower8
set phase0 [measure::angle_deg [measure::dft_bin $times $lower0 75e6 0.0 $period]]
set phase8 [measure::angle_deg [measure::dft_bin $times $lower8 75e6 0.0 $period]]
expect_near "quad step of the lower sideband" [measure::quad_step $phase0 $phase8] -90.0 0.2
expect_near "quad step across the wrap" [measure::quad_step 170.0 -100.0] 90.0 1e-9

# input impedance and S11
# The kickback term K is common to both runs and must cancel.
set impedance {42.0 -13.0}
set current {0.004 0.001}
set kickback {0.02 -0.01}
lassign $impedance zr zi
lassign $current ir ii
set response [list [expr {$zr * $ir - $zi * $ii}] [expr {$zr * $ii + $zi * $ir}]]
set voltage_0 [list [expr {[lindex $response 0] + [lindex $kickback 0]}] [expr {[lindex $response 1] + [lindex $kickback 1]}]]
set voltage_180 [list [expr {-[lindex $response 0] + [lindex $kickback 0]}] [expr {-[lindex $response 1] + [lindex $kickback 1]}]]
set current_180 [list [expr {-$ir}] [expr {-$ii}]]
set found [measure::input_impedance $voltage_0 $current $voltage_180 $current_180]
expect_near "impedance real part with kickback" [lindex $found 0] 42.0 1e-9
expect_near "impedance imaginary part with kickback" [lindex $found 1] -13.0 1e-9
expect_near "s11 of 100 ohm" [measure::s11_db {100.0 0.0}] [expr {20.0 * log10(1.0 / 3.0)}] 1e-9
expect_near "s11 of 25 ohm" [measure::s11_db {25.0 0.0}] [expr {20.0 * log10(1.0 / 3.0)}] 1e-9
expect_near "s11 of 50 + j50 ohm" [measure::s11_db {50.0 50.0}] [expr {20.0 * log10(50.0 / hypot(100.0, 50.0))}] 1e-9
expect_error "s11 of a perfect match" {measure::s11_db {50.0 0.0}}
expect_error "impedance with no current difference" {measure::input_impedance {1 0} {0.1 0} {1 0} {0.1 0}}

# admittance and the trim compare
# 50 ohm is exactly Y0 with no susceptance, which lies on the threshold, and a
# reading on the threshold must not keep the bit.
set matched [measure::admittance {50.0 0.0}]
expect_near "conductance of 50 ohm" [lindex $matched 0] 0.02 1e-15
expect_near "susceptance of 50 ohm" [lindex $matched 1] 0.0 1e-15
expect_near "threshold of 50 ohm" [measure::conductance_threshold $matched] 0.02 1e-15
expect_equal "compare of 50 ohm" [measure::trim_compare $matched] 0

# 40 - j20 ohm is 20 + j10 mS, so the threshold is sqrt(500) mS
set capacitive [measure::admittance {40.0 -20.0}]
expect_near "conductance of 40 - j20 ohm" [lindex $capacitive 0] 0.020 1e-12
expect_near "susceptance of 40 - j20 ohm is positive" [lindex $capacitive 1] 0.010 1e-12
expect_near "threshold of 40 - j20 ohm" [measure::conductance_threshold $capacitive] [expr {sqrt(500.0) * 1e-3}] 1e-12
expect_equal "compare of 40 - j20 ohm" [measure::trim_compare $capacitive] 1
expect_near "threshold against 25 mS" [measure::conductance_threshold {0.02 0.0} 0.025] 0.025 1e-15

# readings either side of the threshold, and the same with B of either sign
set threshold [expr {hypot(0.02, 0.0097)}]
foreach susceptance {0.0097 -0.0097} {
    expect_near "threshold with B $susceptance" [measure::conductance_threshold [list 0.021 $susceptance]] $threshold 1e-15
    expect_equal "compare 1 uS below, B $susceptance" [measure::trim_compare [list [expr {$threshold - 1e-6}] $susceptance]] 1
    expect_equal "compare 1 uS above, B $susceptance" [measure::trim_compare [list [expr {$threshold + 1e-6}] $susceptance]] 0
}
expect_equal "compare of half the threshold" [measure::trim_compare [list [expr {0.5 * $threshold}] 0.0097]] 1
expect_equal "compare of twice the threshold" [measure::trim_compare [list [expr {2.0 * $threshold}] 0.0097]] 0

expect_error "admittance of a garbled impedance" {measure::admittance {50.0 x}}
expect_error "admittance of one number" {measure::admittance {50.0}}
expect_error "admittance of nan" {measure::admittance {nan 0.0}}
expect_error "admittance of an infinite part" {measure::admittance {50.0 1e400}}
expect_error "admittance of zero ohm" {measure::admittance {0.0 0.0}}
expect_error "compare of a garbled admittance" {measure::trim_compare {0.02 B}}
expect_error "compare of three numbers" {measure::trim_compare {0.02 0.01 0.0}}
expect_error "compare of nan" {measure::trim_compare {nan 0.01}}
expect_error "compare of inf" {measure::trim_compare {0.02 -inf}}
expect_error "compare against no reference" {measure::trim_compare {0.02 0.01} 0.0}

# worst of a list, in both orders
expect_equal "lowest of 3 then 1" [measure::lowest {3.0 1.0}] {1 1.0}
expect_equal "lowest of 1 then 3" [measure::lowest {1.0 3.0}] {0 1.0}
expect_error "lowest of nothing" {measure::lowest {}}
expect_near "gain of 2 over 1" [measure::ratio_db 2.0 1.0] [expr {20.0 * log10(2.0)}] 1e-9
expect_near "gain of 1 over 2" [measure::ratio_db 1.0 2.0] [expr {-20.0 * log10(2.0)}] 1e-9

# four ordered phases
# Phases that start wrong (ph1 before ph0, pulses too wide) and settle at 6 ns
# must read 6 ns; phases in the wrong order never settle.
proc pulse_train {period offset width start stop} {
    set rises {}
    set falls {}
    for {set time [expr {$start + $offset}]} {$time < $stop} {set time [expr {$time + $period}]} {
        lappend rises $time
        if {$time + $width < $stop} { lappend falls [expr {$time + $width}] }
    }
    return [list $rises $falls]
}
set period 416.7e-12
set phases {}
foreach index {0 1 2 3} {
    set good [pulse_train $period [expr {$index * $period / 4}] [expr {0.24 * $period}] 6e-9 20e-9]
    set bad [pulse_train $period [expr {((3 - $index) * $period) / 4}] [expr {0.6 * $period}] 1e-9 5.9e-9]
    lappend phases [list [concat [lindex $bad 0] [lindex $good 0]] [concat [lindex $bad 1] [lindex $good 1]]]
}
expect_near "phases ordered from 6 ns" [measure::ordered_from $phases $period] 6e-9 1e-12
set reversed [lreverse $phases]
expect_error "phases in reverse order never settle" {measure::ordered_from $reversed $period}
expect_error "three phases are not enough" {measure::ordered_from [lrange $phases 0 2] $period}
set wide {}
foreach index {0 1 2 3} {
    lappend wide [pulse_train $period [expr {$index * $period / 4}] [expr {0.5 * $period}] 1e-9 20e-9]
}
expect_error "50% pulses are not 25% phases" {measure::ordered_from $wide $period}
lassign [measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5] rises falls
expect_equal "rising crossings" $rises {0.5 2.5}
expect_equal "falling crossings" $falls {1.5 3.5}

# tables
set cases [file join $root tests cases]
set table [measure::read_table [file join $cases table_good.txt] 3]
expect_equal "table rows" [llength $table] 3
expect_equal "table column" [measure::column $table 1] {0.5 0.25 -0.125}
expect_error "missing table" {measure::read_table [file join $cases no_such_table.txt] 3}
expect_error "table with a garbled number" {measure::read_table [file join $cases table_garbled.txt] 3}
expect_error "table with a cut line" {measure::read_table [file join $cases table_cut.txt] 3}
expect_error "table with nan" {measure::read_table [file join $cases table_nan.txt] 3}

# offset of an edge train against a reference
# A slip of one LO input period is half a phase period, so only its size is
# defined; a smaller shift keeps its sign.
set reference {1.0e-9 1.4167e-9 1.8333e-9 2.25e-9}
set slipped {1.2083e-9 1.625e-9 2.0417e-9 2.4583e-9}
set later {1.03e-9 1.4467e-9 1.8633e-9 2.28e-9}
expect_near "edge offset of a train one LO period off" [expr {abs([measure::edge_offset $reference $slipped 1.5e-9])}] 208.3e-12 0.5e-12
expect_near "edge offset of a train 30 ps late" [measure::edge_offset $reference $later 1.5e-9] 30e-12 0.5e-12
expect_near "edge offset of a train 30 ps early" [measure::edge_offset $later $reference 1.5e-9] -30e-12 0.5e-12
expect_near "edge offset of the same train" [measure::edge_offset $reference $reference 1.5e-9] 0.0 1e-15
expect_error "edge offset with no reference edge after the time" {measure::edge_offset $reference $late 3e-9}
expect_error "edge offset against an empty train" {measure::edge_offset $reference {} 1.5e-9}

# largest difference about the mean difference, over the whole circle
# Every code 10 deg late but code 5 at 13 deg: the mean difference is
# 10.094 deg, so code 5 stands 2.906 deg off and every other code 0.094 deg.
set ideal {}
set late {}
for {set code 0} {$code < 32} {incr code} {
    set phase [expr {5.625 + 11.25 * $code}]
    lappend ideal $phase
    lappend late [expr {$phase + ($code == 5 ? 13.0 : 10.0)}]
}
lassign [measure::largest_difference_about_mean $late $ideal] largest where
expect_near "largest difference over 32 codes" $largest 2.906 0.001
expect_equal "largest difference at code 5" $where 5
lassign [measure::largest_difference_about_mean $ideal $late] largest where
expect_near "largest difference, sets swapped" $largest 2.906 0.001
expect_equal "largest difference swapped at code 5" $where 5
expect_equal "same phases over 32 codes" [measure::largest_difference_about_mean $ideal $ideal] {0.0 0}
expect_error "largest difference of unequal sets" {measure::largest_difference_about_mean $ideal [lrange $late 0 30]}
expect_error "largest difference of a garbled phase" {measure::largest_difference_about_mean {1.0 x2} {1.0 2.0}}

# four trapezoid phase lines on an uneven grid
# Each pulse crosses half supply at its rise and fall times, with linear edges
# of the given length from 0 V to the peak, repeated every period.
proc phase_lines {period rises falls edge peak supply} {
    set times {}
    set stop [expr {3.0 * $period}]
    set points 3000
    for {set n 0} {$n <= $points} {incr n} {
        set fraction [expr {($n + 0.3 * sin(1.3 * $n)) / $points}]
        if {$n == 0} { set fraction 0.0 }
        if {$n == $points} { set fraction 1.0 }
        lappend times [expr {$fraction * $stop}]
    }
    set lines {}
    foreach rise $rises fall $falls {
        set values {}
        foreach time $times {
            set value 0.0
            foreach shift [list [expr {-$period}] 0.0 $period [expr {2.0 * $period}]] {
                set up [expr {$rise + $shift - 0.5 * $supply / $peak * $edge}]
                set down [expr {$fall + $shift + 0.5 * $supply / $peak * $edge}]
                if {$time > $up && $time < $down} {
                    set value [expr {min($peak, $peak * ($time - $up) / $edge, $peak * ($down - $time) / $edge)}]
                }
            }
            lappend values $value
        }
        lappend lines $values
    }
    return [list $times $lines]
}

set lo_period [expr {1.0 / 2.4e9}]
set quarter [expr {$lo_period / 4.0}]

# rises and falls of four phases, each ending its gap before the next
proc gapped_edges {quarter gaps} {
    set rises {}
    set falls {}
    set start_at 0.0
    foreach gap $gaps {
        lappend rises $start_at
        lappend falls [expr {$start_at + $quarter - $gap}]
        set start_at [expr {$start_at + $quarter}]
    }
    return [list $rises $falls]
}

# gaps after ph0 to ph3 of 8, 5, 12 and 9 ps, widths set by the gaps
lassign [gapped_edges $quarter {8e-12 5e-12 12e-12 9e-12}] rises falls
lassign [phase_lines $lo_period $rises $falls 40e-12 1.2 1.2] times lines
set figures [measure::phase_figures $times $lines 1.2 0.4 $lo_period $lo_period]
expect_near "narrowest phase, the one before the 12 ps gap" [dict get $figures width_min_ps] [expr {1e12 * $quarter - 12.0}] 0.3
expect_near "smallest gap of four" [dict get $figures gap_min_ps] 5.0 0.3
expect_near "peak of full lines" [dict get $figures peak_min_pct] 100.0 0.1
expect_near "neighbours cross at 50 - 50 gap/edge" [dict get $figures overlap_max_pct] 43.75 0.5
expect_near "time above 0.4 V, width + edge/3" [dict get $figures above_threshold_min_ps] [expr {1e12 * $quarter - 12.0 + 40.0 / 3.0}] 0.3
expect_near "time above 90%, width - 0.8 edge" [dict get $figures above_90_min_ps] [expr {1e12 * $quarter - 12.0 - 32.0}] 0.3

# the same gaps in the other order
lassign [gapped_edges $quarter {9e-12 12e-12 5e-12 8e-12}] rises falls
lassign [phase_lines $lo_period $rises $falls 40e-12 1.2 1.2] times lines
set figures [measure::phase_figures $times $lines 1.2 0.4 $lo_period $lo_period]
expect_near "smallest gap, order reversed" [dict get $figures gap_min_ps] 5.0 0.3
expect_near "narrowest phase, order reversed" [dict get $figures width_min_ps] [expr {1e12 * $quarter - 12.0}] 0.3

# overlapping lines that stop short of 90%
lassign [gapped_edges $quarter {-10e-12 -10e-12 -10e-12 -10e-12}] rises falls
lassign [phase_lines $lo_period $rises $falls 40e-12 1.0 1.2] times lines
set figures [measure::phase_figures $times $lines 1.2 0.4 $lo_period $lo_period]
expect_near "overlap reads as a negative gap" [dict get $figures gap_min_ps] -10.0 0.3
expect_near "peak of 1.0 V at 1.2 V supply" [dict get $figures peak_min_pct] 83.33 0.1
expect_near "never above 90%" [dict get $figures above_90_min_ps] 0.0 1e-9
expect_near "overlapping neighbours cross above half supply" [dict get $figures overlap_max_pct] [expr {100.0 * (0.6 + 1.0 * 5.0 / 40.0) / 1.2}] 0.5

# broken inputs
expect_error "three phase lines" {measure::phase_figures $times [lrange $lines 0 2] 1.2 0.4 $lo_period $lo_period}
set flat [lreplace $lines 2 2 [lrepeat [llength $times] 0.0]]
expect_error "a line that never rises" {measure::phase_figures $times $flat 1.2 0.4 $lo_period $lo_period}
expect_error "lines shorter than their times" {measure::phase_figures $times [list [lrange [lindex $lines 0] 1 end] {*}[lrange $lines 1 end]] 1.2 0.4 $lo_period $lo_period}
expect_error "window past the end" {measure::phase_figures $times $lines 1.2 0.4 [expr {2.0 * $lo_period}] $lo_period}
expect_error "no supply" {measure::phase_figures $times $lines 0.0 0.4 $lo_period $lo_period}

finish
