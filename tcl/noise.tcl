# Noise estimate

package require Tcl 8.6

namespace eval noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable r_source 50.0
    variable pad_f 150e-15
    variable slices_per_path 2
}
source [file join $noise::root tcl measure.tcl]
source [file join $noise::root benches slice_char.tcl]

# a finite number, or an error naming it
proc noise::number {name value} {
    if {![slicechar::finite $value]} {
        error "noise: $name is '$value', not a number"
    }
    return $value
}

# a positive number, or an error naming it
proc noise::positive {name value} {
    number $name $value
    if {$value <= 0.0} {
        error "noise: $name is $value and must be positive"
    }
    return $value
}

# read printed figures from an ngspice log
# Every name must be printed exactly once as "name = value" with a finite value.
proc noise::read_log {log names} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $values $name]} {
                error "noise: $name is printed twice"
            }
            dict set values $name $value
        }
    }
    set found [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "noise: the run printed no $name"
        }
        dict set found $name [number $name [dict get $values $name]]
    }
    return $found
}

# source noise density at T0 through a gain
proc noise::source_density {gain} {
    variable boltzmann
    variable t0
    variable r_source
    return [expr {4.0 * $boltzmann * $t0 * $r_source * $gain * $gain}]
}

# noise factor of the front end from the held phases
# phases is a list of {device_density held_gain}, one per phase. Each phase
# holds the network for the same time, so the weights cancel in the ratio.
proc noise::front_factor {phases} {
    if {[llength $phases] == 0} {
        error "noise: no held phase"
    }
    set device 0.0
    set source 0.0
    foreach phase $phases {
        if {[llength $phase] != 2} {
            error "noise: '$phase' is not {device_density held_gain}"
        }
        lassign $phase density gain
        number "device density" $density
        if {$density < 0.0} {
            error "noise: device density $density is negative"
        }
        positive "held gain" $gain
        set device [expr {$device + $density}]
        set source [expr {$source + [source_density $gain]}]
    }
    return [expr {($device + $source) / $source}]
}

# one-sided density of the sampled kT/C noise at the sampled node
# The kT/C power of each sample spreads over the first Nyquist band of the
# sample rate.
proc noise::ktc_density {c_sampled temperature sample_rate} {
    variable boltzmann
    positive "sampled capacitance" $c_sampled
    positive "temperature" $temperature
    positive "sample rate" $sample_rate
    return [expr {2.0 * $boltzmann * $temperature / ($c_sampled * $sample_rate)}]
}

# noise factor added by the sampled kT/C at the differential output
# Slices a and b each sample a baseband node once per LO period, half a period
# apart, so the node is sampled at twice f_LO. Both sidebands of the source
# reach a baseband node. Two paths make the differential output, so their
# source noise adds as the signal does (x4) and their kT/C in power (x2).
proc noise::ktc_factor {c_sampled temperature f_lo gain_bb} {
    variable slices_per_path
    positive "baseband gain" $gain_bb
    positive "LO frequency" $f_lo
    set source [expr {2.0 * [source_density $gain_bb]}]
    set density [ktc_density $c_sampled $temperature [expr {$slices_per_path * $f_lo}]]
    return [expr {$density / (2.0 * $source)}]
}

# noise figure in dB from the two factors
proc noise::figure_db {front ktc} {
    number "front-end factor" $front
    number "kT/C factor" $ktc
    if {$front < 1.0} {
        error "noise: front-end factor $front lies below 1"
    }
    if {$ktc < 0.0} {
        error "noise: kT/C factor $ktc is negative"
    }
    return [expr {10.0 * log10($front + $ktc)}]
}

# output noise density in V/sqrt(Hz) at the differential output
proc noise::output_density {factor gain_c} {
    positive "noise factor" $factor
    positive "conversion gain" $gain_c
    return [expr {sqrt($factor * 2.0 * [source_density 1.0]) * $gain_c}]
}

# static control nodes of a held slice
proc noise::slice_lines {bank trim quad path} {
    set nodes {}
    foreach bit {4 3 2 1 0} {
        lappend nodes [expr {($bank >> $bit) & 1 ? "high" : "0"}]
    }
    foreach bit {4 3 2 1 0} {
        lappend nodes [expr {($bank >> $bit) & 1 ? "0" : "high"}]
    }
    foreach bit {2 1 0} {
        lappend nodes [expr {($trim >> $bit) & 1 ? "high" : "0"}]
    }
    foreach bit {2 1 0} {
        lappend nodes [expr {($trim >> $bit) & 1 ? "0" : "high"}]
    }
    foreach offset {1 2 3 0} {
        lappend nodes [expr {($quad >> (($path + $offset) % 4)) & 1 ? "high" : "0"}]
    }
    return $nodes
}

# front end held in phase k
# Path k of the mixer conducts and both slices of bb_k are held in s. The
# rig's KLU breaks .noise, so the deck includes the cells alone. The source
# resistor is noiseless, which leaves the device noise alone at bb_k.
proc noise::held_deck {header netlist path bank trim quad f_if} {
    variable r_source
    variable pad_f
    set gates {}
    for {set k 0} {$k < 4} {incr k} {
        lappend gates [expr {$k == $path ? "high" : "0"}]
    }
    set controls [join [slice_lines $bank $trim $quad $path] { }]
    return [join [list "* Front end held in phase $path" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "vsupply vdd 0 \{vdd\}" \
        "vhigh high 0 \{vdd\}" \
        "xmixer rf bb0 bb1 bb2 bb3 [join $gates { }] 0 beam_mixer" \
        "xslicea bb$path high 0 0 0 $controls 0 0 0 0 vdd 0 beam_slice" \
        "xsliceb bb$path high 0 0 0 $controls 0 0 0 0 vdd 0 beam_slice" \
        "vrf rf_source 0 dc 0 ac 1" \
        "rrf rf_source rf $r_source noisy=0" \
        "xpad rf 0 cparasitic c=$pad_f" \
        ".control" \
        "noise v(bb$path) vrf lin 1 $f_if $f_if" \
        "setplot noise1" \
        "let device_density = onoise_spectrum * onoise_spectrum" \
        "let held_gain = onoise_spectrum / inoise_spectrum" \
        "print device_density held_gain" \
        ".endc" ".end"] \n]
}

# one slice held in s, driven at its input
proc noise::slice_deck {header netlist bank trim quad f_if} {
    set controls [join [slice_lines $bank $trim $quad 0] { }]
    return [join [list "* Sampled capacitance of a held slice" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "vsupply vdd 0 \{vdd\}" \
        "vhigh high 0 \{vdd\}" \
        "vin bb 0 dc 0 ac 1" \
        "xslice bb high 0 0 0 $controls 0 0 0 0 vdd 0 beam_slice" \
        ".control" \
        "ac lin 1 $f_if $f_if" \
        "let c_sampled = imag(-i(vin)) / (2 * pi * $f_if)" \
        "print c_sampled" \
        ".endc" ".end"] \n]
}

# gain from the source EMF to one output, from one window of a run
proc noise::gain {times values frequency start stop emf} {
    positive "source amplitude" $emf
    set bin [measure::dft_bin $times $values $frequency $start $stop]
    return [positive "gain" [expr {[measure::magnitude $bin] / $emf}]]
}

# every figure of the estimate
# phases: {device_density held_gain} of each held phase. gain_bb0 and gain_bb2
# are the EMF-to-baseband gains of paths 0 and 2, gain_c the EMF to the
# differential I output.
proc noise::estimate {phases c_sampled temperature f_lo gain_c gain_bb0 gain_bb2} {
    positive "conversion gain" $gain_c
    positive "baseband gain of path 0" $gain_bb0
    positive "baseband gain of path 2" $gain_bb2
    set gain_bb [expr {($gain_bb0 + $gain_bb2) / 2.0}]
    set front [front_factor $phases]
    set ktc [ktc_factor $c_sampled $temperature $f_lo $gain_bb]
    set factor [expr {$front + $ktc}]
    return [dict create \
        nf_db [figure_db $front $ktc] \
        nf_front_db [expr {10.0 * log10($front)}] \
        ktc_share [expr {$ktc / $factor}] \
        g_c_db [expr {20.0 * log10($gain_c)}] \
        g_bb_db [expr {20.0 * log10($gain_bb)}] \
        c_sampled_ff [expr {$c_sampled * 1e15}] \
        output_noise_nv_rthz [expr {[output_density $factor $gain_c] * 1e9}] \
        front_factor $front ktc_factor $ktc]
}
