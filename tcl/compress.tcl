# Compression fit and P1dB

package require Tcl 8.6

# Source tcl/model.tcl first, which loads slicechar::finite.
namespace eval compress {
    variable r_source 50.0
}

# source amplitude for an available power from 50 ohm
proc compress::source_amplitude {dbm} {
    variable r_source
    if {![slicechar::finite $dbm]} {
        error "compress: level '$dbm' is not a number"
    }
    return [expr {sqrt(8.0 * $r_source * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Rapp gain factor, as the model applies it
proc compress::rapp {amplitude saturation smoothness} {
    return [expr {1.0 / pow(1.0 + pow($amplitude / $saturation, 2.0 * $smoothness), 1.0 / (2.0 * $smoothness))}]
}

# RMS difference in dB between a Rapp curve and measured compression
# compression_db is positive where the gain has dropped.
proc compress::residual_db {amplitudes compression_db saturation smoothness} {
    set sum 0.0
    foreach amplitude $amplitudes measured $compression_db {
        set fitted [expr {-20.0 * log10([rapp $amplitude $saturation $smoothness])}]
        set sum [expr {$sum + ($fitted - $measured) ** 2}]
    }
    return [expr {sqrt($sum / [llength $amplitudes])}]
}

# check a sweep before fitting it
proc compress::check_sweep {amplitudes compression_db} {
    if {[llength $amplitudes] != [llength $compression_db]} {
        error "compress: [llength $amplitudes] amplitudes against [llength $compression_db] compressions"
    }
    if {[llength $amplitudes] < 3} {
        error "compress: a fit of two parameters needs three levels or more, not [llength $amplitudes]"
    }
    foreach amplitude $amplitudes measured $compression_db {
        if {![slicechar::finite $amplitude] || $amplitude <= 0.0} {
            error "compress: amplitude '$amplitude' is not a positive number"
        }
        if {![slicechar::finite $measured]} {
            error "compress: compression '$measured' is not a number"
        }
    }
    if {[lindex [lsort -real $compression_db] end] < 1.0} {
        error "compress: the sweep compresses by [lindex [lsort -real $compression_db] end] dB at most, short of 1 dB"
    }
}

# least RMS dB residual over log saturation at one smoothness
proc compress::best_saturation {amplitudes compression_db smoothness low high} {
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    for {set step 0} {$step < 60} {incr step} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[residual_db $amplitudes $compression_db [expr {exp($c)}] $smoothness]
                < [residual_db $amplitudes $compression_db [expr {exp($d)}] $smoothness]} {
            set b $d
        } else {
            set a $c
        }
    }
    set saturation [expr {exp(($a + $b) / 2.0)}]
    return [list $saturation [residual_db $amplitudes $compression_db $saturation $smoothness]]
}

# fit Rapp smoothness and saturation to a sweep
# A coarse grid over log smoothness finds the valley, and a golden search
# refines it between the neighbouring grid points.
proc compress::fit {amplitudes compression_db} {
    check_sweep $amplitudes $compression_db
    set sorted [lsort -real $amplitudes]
    set low [expr {log([lindex $sorted 0]) - log(10.0)}]
    set high [expr {log([lindex $sorted end]) + log(100.0)}]

    # coarse grid over smoothness from 0.2 to 20
    set count 41
    set grid {}
    for {set index 0} {$index < $count} {incr index} {
        lappend grid [expr {log(0.2) + $index * (log(20.0) - log(0.2)) / ($count - 1)}]
    }
    set best 0
    set best_residual Inf
    set index 0
    foreach point $grid {
        lassign [best_saturation $amplitudes $compression_db [expr {exp($point)}] $low $high] - residual
        if {$residual < $best_residual} {
            set best $index
            set best_residual $residual
        }
        incr index
    }

    # golden search between the neighbours of the best grid point
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [lindex $grid [expr {max($best - 1, 0)}]]
    set b [lindex $grid [expr {min($best + 1, $count - 1)}]]
    for {set step 0} {$step < 40} {incr step} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[lindex [best_saturation $amplitudes $compression_db [expr {exp($c)}] $low $high] 1]
                < [lindex [best_saturation $amplitudes $compression_db [expr {exp($d)}] $low $high] 1]} {
            set b $d
        } else {
            set a $c
        }
    }
    set smoothness [expr {exp(($a + $b) / 2.0)}]
    lassign [best_saturation $amplitudes $compression_db $smoothness $low $high] saturation residual
    return [dict create smoothness $smoothness saturation $saturation residual $residual]
}

# input 1 dB compression point of a gain curve
# levels in dBm, gains in dB, in any order. The gain at the lowest level is the
# small-signal gain, and the first crossing of 1 dB below it is interpolated.
proc compress::p1db {levels gains} {
    if {[llength $levels] != [llength $gains]} {
        error "compress: [llength $levels] levels against [llength $gains] gains"
    }
    if {[llength $levels] < 2} {
        error "compress: a P1dB needs two levels or more"
    }
    set points {}
    foreach level $levels gain $gains {
        if {![slicechar::finite $level] || ![slicechar::finite $gain]} {
            error "compress: level '$level' or gain '$gain' is not a number"
        }
        lappend points [list $level $gain]
    }
    set points [lsort -real -index 0 $points]
    set target [expr {[lindex $points 0 1] - 1.0}]
    lassign [lindex $points 0] previous_level previous_gain
    foreach point [lrange $points 1 end] {
        lassign $point level gain
        if {$level == $previous_level} {
            error "compress: level $level appears twice"
        }
        if {$gain <= $target} {
            return [expr {$previous_level + ($level - $previous_level) * ($previous_gain - $target) / ($previous_gain - $gain)}]
        }
        set previous_level $level
        set previous_gain $gain
    }
    error "compress: the gain never drops by 1 dB up to [lindex $points end 0] dBm"
}
