#!/usr/bin/env tclsh
# Slice characterisation

package require Tcl 8.6

namespace eval slicechar {
    variable period 416.67e-12
    variable quarter [expr {416.67e-12 / 4.0}]
    variable edge 18e-12
    variable gap 6e-12
    variable origin 20e-12
    variable periods 3
    variable lead 3
    variable codes 32
    variable input 0.1
    variable trim 4
    variable buses capacitor
}

proc slicechar::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

proc slicechar::check_numbers {args} {
    foreach value $args {
        if {![finite $value]} {
            error "slicechar: '$value' is not a number"
        }
    }
}

# phase from the two 3/4 capacitor voltages
proc slicechar::phase_deg {v_ca v_cb} {
    check_numbers $v_ca $v_cb
    if {$v_ca == 0.0 && $v_cb == 0.0} {
        error "slicechar: both 3/4 capacitors are empty, so the phase is undefined"
    }
    return [expr {atan2($v_ca, $v_cb) * 180.0 / acos(-1.0)}]
}

# amplitude relative to the held input
proc slicechar::amplitude {v_ca v_cb input} {
    check_numbers $v_ca $v_cb $input
    if {$input <= 0.0} {
        error "slicechar: input level $input must be positive"
    }
    return [expr {hypot($v_ca, $v_cb) / $input}]
}

# one code from the measurements of the slice and its 0 V twin
# The twin carries the same charge injection and clock feedthrough, so the
# differences hold only the part that follows bb.
proc slicechar::code_result {values code input} {
    foreach name {vca vcb charge level zca zcb zcharge zlevel} {
        if {![dict exists $values $name$code]} {
            error "slicechar: measurement $name$code is missing"
        }
        set $name [dict get $values $name$code]
    }
    check_numbers $vca $vcb $charge $level $zca $zcb $zcharge $zlevel
    set v_ca [expr {$vca - $zca}]
    set v_cb [expr {$vcb - $zcb}]
    set swing [expr {$level - $zlevel}]
    if {$swing <= 0.0} {
        error "slicechar: bb of code $code did not rise above its 0 V twin"
    }
    return [dict create v_ca $v_ca v_cb $v_cb \
        phase [phase_deg $v_ca $v_cb] \
        amp [amplitude $v_ca $v_cb $input] \
        cs_ff [expr {($charge - $zcharge) / $swing * 1e15}]]
}

# smallest rise between neighbouring codes, and the code where it ends
proc slicechar::smallest_step {phases} {
    if {[llength $phases] < 2} {
        error "slicechar: [llength $phases] phases hold no step"
    }
    check_numbers {*}$phases
    set smallest ""
    for {set code 1} {$code < [llength $phases]} {incr code} {
        set step [expr {[lindex $phases $code] - [lindex $phases $code-1]}]
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
            set where $code
        }
    }
    return [list $smallest $where]
}

# read the measurements of an ngspice log
# Every wanted name must appear with a finite value, so a failed or cut-off
# run gives an error rather than a stale number.
proc slicechar::read_measurements {log names} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*\.meas\S*\s+\S+\s+(\S+).*failed} $line -> name]} {
            error "slicechar: measurement [string tolower $name] failed"
        }
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set found [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "slicechar: measurement $name is missing"
        }
        set value [dict get $values $name]
        if {![finite $value]} {
            error "slicechar: measurement $name holds '$value'"
        }
        dict set found $name $value
    }
    return $found
}

# start of step 0 (s), 1 (r), 2 (o) or 3 (z) of a period
proc slicechar::phase_start {number step} {
    variable period
    variable quarter
    variable origin
    return [expr {$origin + $number * $period + $step * $quarter}]
}

# first period of the code at this place in the run
# The first code gets extra periods ahead of it, because the run starts from
# the operating point rather than from the previous code.
proc slicechar::first_period {index} {
    variable periods
    variable lead
    return [expr {$index == 0 ? 0 : $lead + $index * $periods}]
}

# bank codes of a run, every code when none are given
proc slicechar::bank_list {banks} {
    variable codes
    if {[llength $banks] == 0} {
        for {set code 0} {$code < $codes} {incr code} {
            lappend banks $code
        }
        return $banks
    }
    foreach bank $banks {
        if {![string is integer -strict $bank] || $bank < 0 || $bank >= $codes} {
            error "slicechar: bank code '$bank' is not one of 0 to [expr {$codes - 1}]"
        }
    }
    if {[llength [lsort -unique -integer $banks]] != [llength $banks]} {
        error "slicechar: bank codes '$banks' repeat a code"
    }
    return $banks
}

# PWL points of one step clock over the whole run
# Neighbouring steps cross mid-rail one gap apart, to avoid two of them
# conducting at once.
proc slicechar::clock_points {step count vdd} {
    variable quarter
    variable edge
    variable gap
    set points [list 0 0]
    for {set number 0} {$number < $count} {incr number} {
        set rise [expr {[phase_start $number $step] + $gap / 2.0}]
        set fall [expr {[phase_start $number $step] + $quarter - $gap / 2.0}]
        lappend points [expr {$rise - $edge / 2.0}] 0 [expr {$rise + $edge / 2.0}] $vdd \
            [expr {$fall - $edge / 2.0}] $vdd [expr {$fall + $edge / 2.0}] 0
    }
    return $points
}

# middle of the z step ahead of the first period of the code at this place
proc slicechar::move_centre {index} {
    variable quarter
    return [expr {[phase_start [first_period $index] 0] - $quarter / 2.0}]
}

# PWL points of one static line that follows a bit of the code
# Each line changes in one edge centred on the time that centre gives for the
# code's place in the run, by default while every node is being emptied.
proc slicechar::static_points {bit complement vdd banks {centre slicechar::move_centre}} {
    variable edge
    set points {}
    set last ""
    set index 0
    foreach bank $banks {
        set level [expr {((($bank >> $bit) & 1) ^ $complement) ? $vdd : 0}]
        if {$index == 0} {
            lappend points 0 $level
        } elseif {$level ne $last} {
            set middle [{*}$centre $index]
            lappend points [expr {$middle - $edge / 2.0}] $last [expr {$middle + $edge / 2.0}] $level
        }
        set last $level
        incr index
    }
    return $points
}

proc slicechar::pwl {name node points} {
    set text "$name $node 0 pwl("
    set column 0
    foreach {time value} $points {
        append text [format " %.3fp %s" [expr {$time * 1e12}] $value]
        if {[incr column] % 6 == 0} {
            append text "\n+"
        }
    }
    return "$text )"
}

proc slicechar::at {time} {
    return [format %.3fp [expr {$time * 1e12}]]
}

# write the deck
# banks lists the bank codes in the order they run, every code when empty.
# Measurements carry the bank code in their names.
proc slicechar::deck {header netlist {banks ""}} {
    variable buses
    variable quarter
    variable edge
    variable gap
    variable input
    variable trim
    set vdd "\{vdd\}"
    set banks [bank_list $banks]
    set count [first_period [llength $banks]]
    set lines [list "* Slice characterisation" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "" \
        "* supply and held inputs" \
        "vsupply vdd 0 $vdd" \
        "vinput input 0 $input" \
        "rinput input bb 50" \
        "xcbb bb 0 cap_cmim w=66.28u l=66.28u" \
        "vcharge bb bbslice 0" \
        "vzero zeroinput 0 0" \
        "rzero zeroinput bbzero 50" \
        "xcbbzero bbzero 0 cap_cmim w=66.28u l=66.28u" \
        "vzerocharge bbzero bbzeroslice 0" \
        "" \
        "* step clocks"]
    foreach step {0 1 2 3} clock {s r o z} {
        lappend lines [pwl v$clock ${clock}source [clock_points $step $count $vdd]] \
            "r$clock ${clock}source $clock 10"
    }

    lappend lines "" "* bank code, trim and quadrant lines"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines [pwl va$bit a${bit}source [static_points $bit 0 $vdd $banks]] \
            "ra$bit a${bit}source a$bit 1k" \
            [pwl vab$bit ab${bit}source [static_points $bit 1 $vdd $banks]] \
            "rab$bit ab${bit}source ab$bit 1k"
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        set on [expr {($trim >> $bit) & 1}]
        lappend lines "vt$bit t${bit}source 0 [expr {$on ? $vdd : 0}]" "rt$bit t${bit}source t$bit 1k" \
            "vtb$bit tb${bit}source 0 [expr {$on ? 0 : $vdd}]" "rtb$bit tb${bit}source tb$bit 1k"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vqs$bit qs${bit}source 0 [expr {$bit == 0 ? $vdd : 0}]" "rqs$bit qs${bit}source qs$bit 1k"
    }

    # the twin at 0 V sees the same clocks and lines
    # Each bus gets either 300 fF of its own or 0 V. A capacitor of its own
    # charges to the level of its one side, so after o each 3/4 capacitor keeps
    # its own level, and the residue after z is shared again at the next r.
    lappend lines "" "* slice, its 0 V twin and their bus loads" \
        "xslice bbslice s r o z a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0" \
        "+ qs3 qs2 qs1 qs0 out0 out1 out2 out3 vdd 0 beam_slice" \
        "xzero bbzeroslice s r o z a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0" \
        "+ qs3 qs2 qs1 qs0 zout0 zout1 zout2 zout3 vdd 0 beam_slice"
    for {set bus 0} {$bus < 4} {incr bus} {
        if {$buses eq "ground"} {
            lappend lines "vout$bus out$bus 0 0" "vzout$bus zout$bus 0 0"
        } elseif {$buses eq "capacitor"} {
            lappend lines "xcout$bus out$bus 0 cap_cmim w=14.09u l=14.09u" \
                "xczout$bus zout$bus 0 cap_cmim w=14.09u l=14.09u"
        } else {
            error "slicechar: bus load '$buses' is neither capacitor nor ground"
        }
    }

    # measure in the last period of every code
    lappend lines "" "* last period of every code"
    set index 0
    foreach code $banks {
        set number [expr {[first_period [incr index]] - 1}]
        set sample [phase_start $number 0]
        set from [at [expr {$sample + $gap / 2.0 - $edge / 2.0}]]
        set to [at [expr {$sample + $quarter - $gap / 2.0 + $edge / 2.0}]]
        set held [at [phase_start $number 2]]
        set sampled [at [phase_start $number 1]]
        lappend lines \
            ".meas tran vca$code find v(xslice.ca) at=$held" \
            ".meas tran vcb$code find v(xslice.cb) at=$held" \
            ".meas tran charge$code integ i(vcharge) from=$from to=$to" \
            ".meas tran level$code find v(bb) at=$sampled" \
            ".meas tran zca$code find v(xzero.ca) at=$held" \
            ".meas tran zcb$code find v(xzero.cb) at=$held" \
            ".meas tran zcharge$code integ i(vzerocharge) from=$from to=$to" \
            ".meas tran zlevel$code find v(bbzero) at=$sampled"
    }
    lappend lines "" \
        ".options method=gear reltol=1e-4" \
        ".save v(xslice.ca) v(xslice.cb) v(bb) i(vcharge) v(xzero.ca) v(xzero.cb) v(bbzero) i(vzerocharge)" \
        ".tran 2p [at [phase_start $count 0]]" \
        ".end"
    return [join $lines \n]
}

proc slicechar::main {arguments} {
    variable codes
    variable input
    variable trim
    # take the sign-off run's files when called as a bench
    if {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set arguments [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR)]
    }
    if {[llength $arguments] != 3} {
        puts stderr "usage: slice_char.tcl HEADER NETLIST OUTDIR"
        return 2
    }
    lassign $arguments header netlist folder
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            puts stderr "slice_char: cannot read $path"
            return 1
        }
    }
    file mkdir $folder
    set channel [open [file join $folder slice_char.sp] w]
    puts $channel [deck $header $netlist]
    close $channel
    puts "slice_char: $codes bank codes at trim $trim and quadrant 0 in one transient, beside a 0 V twin"

    # run ngspice in the output folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b slice_char.sp 2>@1} log]
    cd $here
    set channel [open [file join $folder slice_char.log] w]
    puts -nonewline $channel $log
    close $channel
    if {$status != 0} {
        puts stderr "slice_char: ngspice failed, see [file join $folder slice_char.log]"
        return 1
    }
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*$|^.*Timestep too small.*$|^.*aborted.*$} $log match]} {
        puts stderr "slice_char: ngspice reported '$match'"
        return 1
    }
    if {[regexp -line {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        puts "slice_char: ngspice took $seconds s of CPU"
    }

    # phase, amplitude and sampled capacitance of every code
    set names {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach name {vca vcb charge level zca zcb zcharge zlevel} {
            lappend names $name$code
        }
    }
    if {[catch {
        set values [read_measurements $log $names]
        set results {}
        for {set code 0} {$code < $codes} {incr code} {
            lappend results [code_result $values $code $input]
        }
    } message]} {
        puts stderr "slice_char: $message"
        return 1
    }
    set rows [list "code,v_ca,v_cb,phase_deg,amp"]
    set phases {}
    set sampled {}
    for {set code 0} {$code < $codes} {incr code} {
        set result [lindex $results $code]
        lappend phases [dict get $result phase]
        lappend sampled [dict get $result cs_ff]
        lappend rows [format "%d,%.6e,%.6e,%.4f,%.5f" $code \
            [dict get $result v_ca] [dict get $result v_cb] [dict get $result phase] [dict get $result amp]]
    }
    set channel [open [file join $folder slice_char.csv] w]
    puts $channel [join $rows \n]
    close $channel

    lassign [smallest_step $phases] step code
    puts [format "slice_char: smallest phase step %.3f deg, from code %d to %d" $step [expr {$code - 1}] $code]
    puts [format "slice_char: sampled capacitance %.1f to %.1f fF over the codes" \
        [tcl::mathfunc::min {*}$sampled] [tcl::mathfunc::max {*}$sampled]]
    puts [format "slice_phase_min_deg = %.3f" [lindex $phases 0]]
    puts [format "slice_phase_max_deg = %.3f" [lindex $phases end]]
    puts [format "slice_cs_ff = %.1f" [expr {[tcl::mathop::+ {*}$sampled] / double([llength $sampled])}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [slicechar::main $::argv]
}
