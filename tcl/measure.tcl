# Element measurements

package require Tcl 8.6

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# read a whitespace table of numbers
# Lines starting with # are skipped. Every other line must hold exactly the
# expected number of columns of finite numbers, so a cut or garbled file fails.
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "measure: $path line $number has [llength $fields] columns, not $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "measure: $path line $number holds '$field', not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "measure: $path holds [llength $rows] rows"
    }
    return $rows
}

# take one column of a table
proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# single-bin DFT over a window
# Returns {re im} of the complex amplitude X, so that A cos(w t + p) gives
# X = A exp(j p). The window must hold whole periods; samples may be unequally
# spaced, so the integral is trapezoidal on the samples inside the window.
proc measure::dft_bin {times values frequency start stop} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first - 1e-15 || $stop > $last + 1e-15} {
        error "measure: window $start to $stop lies outside the samples $first to $last"
    }
    set omega [expr {2.0 * $pi * $frequency}]
    set re 0.0
    set im 0.0
    set previous_time {}
    set covered 0.0
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            if {$right > $left} {
                # interpolate both ends of the piece inside the window
                set span [expr {$time - $previous_time}]
                set value_left [expr {$previous_value + ($value - $previous_value) * ($left - $previous_time) / $span}]
                set value_right [expr {$previous_value + ($value - $previous_value) * ($right - $previous_time) / $span}]
                set width [expr {$right - $left}]
                set re [expr {$re + 0.5 * $width * ($value_left * cos($omega * $left) + $value_right * cos($omega * $right))}]
                set im [expr {$im - 0.5 * $width * ($value_left * sin($omega * $left) + $value_right * sin($omega * $right))}]
                set covered [expr {$covered + $width}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    set length [expr {$stop - $start}]
    if {abs($covered - $length) > 1e-6 * $length} {
        error "measure: samples cover $covered of the window $length"
    }
    return [list [expr {2.0 * $re / $length}] [expr {2.0 * $im / $length}]]
}

# complex helpers
proc measure::magnitude {value} {
    lassign $value re im
    return [expr {hypot($re, $im)}]
}

proc measure::angle_deg {value} {
    variable pi
    lassign $value re im
    if {$re == 0.0 && $im == 0.0} {
        error "measure: the phase of zero is undefined"
    }
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

proc measure::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "measure: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# wrap an angle into (-180, 180]
proc measure::wrap_deg {angle} {
    set wrapped [expr {fmod($angle, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# phases relative to their circular mean
proc measure::relative_phases {phases} {
    variable pi
    if {[llength $phases] < 2} {
        error "measure: a relative phase needs two or more codes"
    }
    set x 0.0
    set y 0.0
    foreach phase $phases {
        set x [expr {$x + cos($phase * $pi / 180.0)}]
        set y [expr {$y + sin($phase * $pi / 180.0)}]
    }
    if {hypot($x, $y) < 1e-9 * [llength $phases]} {
        error "measure: the phases have no mean direction"
    }
    set mean [expr {atan2($y, $x) * 180.0 / $pi}]
    set relative {}
    foreach phase $phases {
        lappend relative [wrap_deg [expr {$phase - $mean}]]
    }
    return $relative
}

# amplitudes in dB relative to their mean in dB
proc measure::relative_db {amplitudes} {
    set levels {}
    foreach amplitude $amplitudes {
        if {$amplitude <= 0.0} {
            error "measure: amplitude $amplitude has no level"
        }
        lappend levels [expr {20.0 * log10($amplitude)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
    set relative {}
    foreach level $levels {
        lappend relative [expr {$level - $mean}]
    }
    return $relative
}

# RMS of the relative phase against the relative ideal phase
proc measure::rms_phase_error {phases ideal} {
    if {[llength $phases] != [llength $ideal]} {
        error "measure: [llength $phases] phases against [llength $ideal] ideal points"
    }
    set sum 0.0
    foreach measured [relative_phases $phases] wanted [relative_phases $ideal] {
        set error [wrap_deg [expr {$measured - $wanted}]]
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / [llength $phases])}]
}

# RMS of the relative amplitude in dB
proc measure::rms_amplitude_error {amplitudes} {
    set sum 0.0
    foreach level [relative_db $amplitudes] {
        set sum [expr {$sum + $level * $level}]
    }
    return [expr {sqrt($sum / [llength $amplitudes])}]
}

# input impedance from two runs at opposite RF phase
# The LO kickback is the same in both runs, so the difference holds the
# response to the RF source alone.
proc measure::input_impedance {voltage_0 current_0 voltage_180 current_180} {
    return [divide [subtract $voltage_0 $voltage_180] [subtract $current_0 $current_180]]
}

proc measure::s11_db {impedance {reference 50.0}} {
    lassign $impedance re im
    set reflection [divide [list [expr {$re - $reference}] $im] [list [expr {$re + $reference}] $im]]
    set size [magnitude $reflection]
    if {$size == 0.0} {
        error "measure: a perfect match has no finite S11 in dB"
    }
    return [expr {20.0 * log10($size)}]
}

# true when every value is a finite number
proc measure::finite {args} {
    foreach value $args {
        if {![string is double -strict $value] || [catch {expr {abs(double($value))}} size] || $size > 1.7976931348623157e308} {
            return 0
        }
    }
    return 1
}

# input admittance {G B} in siemens from an impedance {re im} in ohm
proc measure::admittance {impedance} {
    if {[llength $impedance] != 2 || ![finite {*}$impedance]} {
        error "measure: '$impedance' is not an impedance {re im}"
    }
    return [divide {1.0 0.0} $impedance]
}

# conductance of the lowest |S11| for the susceptance of the same reading
proc measure::conductance_threshold {admittance {reference 0.02}} {
    lassign $admittance conductance susceptance
    return [expr {hypot($reference, $susceptance)}]
}

# trim compare, 1 while the conductance lies below its threshold
# More sampled charge raises the conductance, so a 1 keeps the bit under test.
# A reading exactly on the threshold gives 0.
proc measure::trim_compare {admittance {reference 0.02}} {
    if {[llength $admittance] != 2 || ![finite {*}$admittance]} {
        error "measure: '$admittance' is not an admittance {G B}"
    }
    if {![finite $reference] || $reference <= 0.0} {
        error "measure: reference admittance $reference is not positive"
    }
    lassign $admittance conductance
    return [expr {$conductance < [conductance_threshold $admittance $reference] ? 1 : 0}]
}

# quadrant step, phase of code 8 minus phase of code 0
proc measure::quad_step {phase_code0 phase_code8} {
    return [wrap_deg [expr {$phase_code8 - $phase_code0}]]
}

# lowest of a list, with its position
proc measure::lowest {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $best]} {
            set best $index
        }
    }
    return [list $best [lindex $values $best]]
}

# dB of a ratio of amplitudes
proc measure::ratio_db {output input} {
    if {$output <= 0.0 || $input <= 0.0} {
        error "measure: a gain needs two positive amplitudes"
    }
    return [expr {20.0 * log10($output / $input)}]
}

# rising and falling crossings of a threshold
proc measure::crossings {times values threshold} {
    set rises {}
    set falls {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {$previous_value < $threshold && $value >= $threshold} {
                lappend rises [expr {$previous_time + ($threshold - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            } elseif {$previous_value >= $threshold && $value < $threshold} {
                lappend falls [expr {$previous_time + ($threshold - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [list $rises $falls]
}

# time from which four phases run in order for good
# phases is a list of four {rises falls} pairs. From the returned time to the
# end, every rise of ph_k is followed by a rise of ph_(k+1) after 15 to 35% of
# the period, and every pulse is 15 to 35% of the period wide. At least
# min_periods whole periods must follow, or the phases never settled.
proc measure::ordered_from {phases period {min_periods 8}} {
    if {[llength $phases] != 4} {
        error "measure: ordering needs four phases, not [llength $phases]"
    }
    set events {}
    foreach pair $phases index {0 1 2 3} {
        lassign $pair rises falls
        foreach rise $rises {
            set width {}
            foreach fall $falls {
                if {$fall > $rise} {
                    set width [expr {$fall - $rise}]
                    break
                }
            }
            lappend events [list $rise $index $width]
        }
    }
    set events [lsort -real -index 0 $events]
    if {[llength $events] < 4 * $min_periods} {
        error "measure: only [llength $events] phase edges"
    }
    # walk back from the end while the pattern holds
    set low [expr {0.15 * $period}]
    set high [expr {0.35 * $period}]
    set good [expr {[llength $events] - 1}]
    for {set index [expr {[llength $events] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $events $index] time phase width
        set ok [expr {$width ne "" && $width >= $low && $width <= $high}]
        if {$ok && $index < [llength $events] - 1} {
            lassign [lindex $events [expr {$index + 1}]] next_time next_phase
            set gap [expr {$next_time - $time}]
            set ok [expr {$next_phase == ($phase + 1) % 4 && $gap >= $low && $gap <= $high}]
        }
        # the last pulse may be cut by the end of the run
        if {!$ok && !($index == [llength $events] - 1 && $width eq "")} {
            break
        }
        set good $index
    }
    # start at a rise of ph0
    while {$good < [llength $events] && [lindex $events $good 1] != 0} {
        incr good
    }
    if {[llength $events] - $good < 4 * $min_periods} {
        error "measure: the phases run in order for fewer than $min_periods periods at the end"
    }
    return [lindex $events $good 0]
}

# offset of an edge train against a reference, at the first reference edge after a time
# Returns the signed time from that reference edge to the nearest edge of the
# other train, so a train that starts one LO period late reads about +208 ps.
proc measure::edge_offset {reference others after} {
    set anchor ""
    foreach edge $reference {
        if {$edge >= $after} {
            set anchor $edge
            break
        }
    }
    if {$anchor eq ""} {
        error "measure: no reference edge after [format %.3g $after] s"
    }
    if {[llength $others] == 0} {
        error "measure: the other train holds no edge"
    }
    set best ""
    foreach edge $others {
        set offset [expr {$edge - $anchor}]
        if {$best eq "" || abs($offset) < abs($best)} {
            set best $offset
        }
    }
    return $best
}

# RMS phase error about the mean error
# For codes that span the whole circle, where the phases themselves have no
# mean direction; the circular mean of the errors is taken out instead.
proc measure::rms_phase_error_about_mean {phases ideal} {
    variable pi
    if {[llength $phases] < 2} {
        error "measure: an RMS error about the mean needs two or more codes"
    }
    set sum 0.0
    foreach error [differences_about_mean $phases $ideal] {
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / [llength $phases])}]
}

# largest difference of two sets of relative phases, with its position
proc measure::largest_phase_difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "measure: [llength $first] phases against [llength $second]"
    }
    set differences {}
    foreach a [relative_phases $first] b [relative_phases $second] {
        lappend differences [wrap_deg [expr {$a - $b}]]
    }
    return [largest_size $differences]
}

# largest size in a list, with its position
proc measure::largest_size {values} {
    set largest -1.0
    set where -1
    set index 0
    foreach value $values {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set where $index
        }
        incr index
    }
    return [list $largest $where]
}

# largest difference of two sets of phases about their mean difference
# Serves sets that go round the whole circle, such as all 32 codes, which
# have no mean direction of their own. Returns {largest position}.
proc measure::largest_difference_about_mean {first second} {
    return [largest_size [differences_about_mean $first $second]]
}

# differences of two sets of phases, each about the mean difference
proc measure::differences_about_mean {first second} {
    if {[llength $first] != [llength $second]} {
        error "measure: [llength $first] phases against [llength $second]"
    }
    set differences {}
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "measure: '$a' against '$b' is not a pair of phases"
        }
        lappend differences [wrap_deg [expr {$a - $b}]]
    }
    return [relative_phases $differences]
}

# null depth of two elements from their phasors at 0 and 180 degrees
# Each phasor is {phase_deg magnitude}. Either element can be the one turned
# to 180 degrees, so both are tried and the shallower null is returned as
# {depth_db turned limited}, turned being first or second. The model prints
# its phasors to about one part in a million, so a null sum below the
# ceiling is not resolved and the ceiling is returned with limited set.
proc measure::null_depth_db {first_zero first_half second_zero second_half {ceiling_db 120.0}} {
    variable pi
    set vectors {}
    foreach phasor [list $first_zero $first_half $second_zero $second_half] {
        if {[llength $phasor] != 2} {
            error "measure: '$phasor' is not a phasor {phase_deg magnitude}"
        }
        lassign $phasor phase magnitude
        foreach value [list $phase $magnitude] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "measure: '$phasor' is not a phasor {phase_deg magnitude}"
            }
        }
        if {$magnitude <= 0.0} {
            error "measure: an element gives magnitude $magnitude, so it has no output to null"
        }
        set angle [expr {$phase * $pi / 180.0}]
        lappend vectors [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    lassign $vectors a_zero a_half b_zero b_half

    # coherent sum
    set coherent [magnitude [list [expr {[lindex $a_zero 0] + [lindex $b_zero 0]}] [expr {[lindex $a_zero 1] + [lindex $b_zero 1]}]]]
    if {$coherent < 1e-9 * ([magnitude $a_zero] + [magnitude $b_zero])} {
        error "measure: the two elements cancel at code 0, so there is no coherent sum"
    }

    # each element turned in turn
    set floor [expr {$coherent * pow(10.0, -$ceiling_db / 20.0)}]
    set worst ""
    foreach turned {second first} pair [list [list $a_zero $b_half] [list $a_half $b_zero]] {
        lassign $pair one other
        set null [magnitude [list [expr {[lindex $one 0] + [lindex $other 0]}] [expr {[lindex $one 1] + [lindex $other 1]}]]]
        set limited [expr {$null < $floor}]
        set depth [expr {20.0 * log10($coherent / max($null, $floor))}]
        if {$worst eq "" || $depth < [lindex $worst 0]} {
            set worst [list $depth $turned $limited]
        }
    }
    return $worst
}

# shape of four phase lines over one period
# lines holds the values of ph0 to ph3 on the times given. Each line's pulse is
# the first rise through half supply at or after start and its next fall.
# Widths and times above a level are read between the crossings of that pulse,
# the gap from the fall of ph_k to the nearest rise of ph_(k+1), and the
# crossing depth is the highest point at which two neighbours are both up in
# the period from start. The lines must cover half a period before start. A
# line that never reaches 90% of the supply reads 0 ps there; a line with no
# whole pulse fails.
proc measure::phase_figures {times lines supply threshold start period} {
    if {[llength $lines] != 4} {
        error "measure: phase figures need four lines, not [llength $lines]"
    }
    foreach line $lines {
        if {[llength $line] != [llength $times]} {
            error "measure: a phase line holds [llength $line] values against [llength $times] times"
        }
    }
    if {![string is double -strict $supply] || $supply <= 0.0} {
        error "measure: supply '$supply' is not a positive voltage"
    }
    set first [expr {$start - 0.5 * $period}]
    set stop [expr {$start + 2.0 * $period}]
    if {[lindex $times 0] > $first || [lindex $times end] < $stop} {
        error "measure: the lines do not cover half a period before and two after [format %.4g $start] s"
    }

    # half a period before start to two periods after
    set window {}
    foreach time $times {
        lappend window [expr {$time >= $first && $time <= $stop}]
    }
    set cut_times {}
    foreach time $times inside $window {
        if {$inside} { lappend cut_times $time }
    }
    set cut_lines {}
    foreach line $lines {
        set values {}
        foreach value $line inside $window {
            if {$inside} { lappend values $value }
        }
        lappend cut_lines $values
    }

    # pulse of each line at half supply and at the other two levels
    set pulses {}
    set peaks {}
    set above_threshold {}
    set above_top {}
    foreach values $cut_lines index {0 1 2 3} {
        lassign [measure::crossings $cut_times $values [expr {0.5 * $supply}]] rises falls
        set pulse [measure::first_pulse $rises $falls $start]
        if {$pulse eq ""} {
            error "measure: ph$index has no whole pulse at half supply"
        }
        lappend pulses $pulse
        lassign $pulse rise fall
        set peak {}
        foreach time $cut_times value $values {
            if {$time >= $rise && $time <= $fall && ($peak eq "" || $value > $peak)} {
                set peak $value
            }
        }
        lappend peaks $peak
        foreach level [list $threshold [expr {0.9 * $supply}]] name {above_threshold above_top} {
            if {$peak < $level} {
                lappend $name 0.0
                continue
            }
            lassign [measure::crossings $cut_times $values $level] level_rises level_falls
            set level_pulse [measure::first_pulse $level_rises $level_falls [expr {$rise - 0.25 * $period}]]
            if {$level_pulse eq ""} {
                error "measure: ph$index has no whole pulse at [format %.3f $level] V"
            }
            lappend $name [expr {[lindex $level_pulse 1] - [lindex $level_pulse 0]}]
        }
    }

    # gaps to the next line
    set gaps {}
    foreach index {0 1 2 3} {
        set fall [lindex $pulses $index 1]
        lassign [measure::crossings $cut_times [lindex $cut_lines [expr {($index + 1) % 4}]] [expr {0.5 * $supply}]] rises falls
        set nearest {}
        foreach rise $rises {
            if {$nearest eq "" || abs($rise - $fall) < abs($nearest - $fall)} {
                set nearest $rise
            }
        }
        if {$nearest eq ""} {
            error "measure: ph[expr {($index + 1) % 4}] never rises through half supply"
        }
        lappend gaps [expr {$nearest - $fall}]
    }

    # crossing depth of neighbours
    set overlap 0.0
    for {set sample 0} {$sample < [llength $cut_times]} {incr sample} {
        set time [lindex $cut_times $sample]
        if {$time < $start} {
            continue
        }
        if {$time > $start + $period} {
            break
        }
        foreach index {0 1 2 3} {
            set here [lindex $cut_lines $index $sample]
            set next [lindex $cut_lines [expr {($index + 1) % 4}] $sample]
            set low [expr {min($here, $next)}]
            if {$low > $overlap} {
                set overlap $low
            }
        }
    }

    set widths {}
    foreach pulse $pulses {
        lappend widths [expr {[lindex $pulse 1] - [lindex $pulse 0]}]
    }
    return [dict create \
        width_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$widths]}] \
        gap_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$gaps]}] \
        peak_min_pct [expr {100.0 * [tcl::mathfunc::min {*}$peaks] / $supply}] \
        overlap_max_pct [expr {100.0 * $overlap / $supply}] \
        above_threshold_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$above_threshold]}] \
        above_90_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$above_top]}]]
}

# first rise at or after a time and the fall that ends it
proc measure::first_pulse {rises falls after} {
    foreach rise $rises {
        if {$rise < $after} {
            continue
        }
        foreach fall $falls {
            if {$fall > $rise} {
                return [list $rise $fall]
            }
        }
        return ""
    }
    return ""
}
