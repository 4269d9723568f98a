# Drawn slice phase error

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches slice_char.tcl]
source [file join $root tcl measure.tcl]

namespace eval slicebench {
    variable root $::root
    variable input_edge 30e-12
    variable line_wire 60f
    variable finger 5.0
}

proc slicebench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "slice: SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# bank codes of one quadrant from the control logic's map
proc slicebench::bank_codes {} {
    variable root
    set channel [open [file join $root benches beam_codemap.inc]]
    set text [read $channel]
    close $channel
    set banks {}
    for {set step 0} {$step < 8} {incr step} {
        if {![regexp "bank$step=(\\d+)" $text -> bank]} {
            error "slice: bank$step is missing from beam_codemap.inc"
        }
        lappend banks $bank
    }
    return $banks
}

# clocked gate width of the slice on each step line
proc slicebench::own_gate {schematic} {
    set channel [open $schematic]
    set text [read $channel]
    close $channel
    set own [dict create s 0.0 r 0.0 o 0.0 z 0.0]
    foreach line [split $text \n] {
        if {[regexp {^x\S+\s+\S+\s+([sroz])\s+\S+\s+\S+\s+sg13_lv_nmos\s+w=([0-9.]+)u} $line -> step width]} {
            dict set own $step [expr {[dict get $own $step] + $width}]
        }
    }
    return $own
}

# gate of one phase line: one mixer switch and an s, r, o and z set of two slices
proc slicebench::line_gate {own} {
    variable root
    set channel [open [file join $root spice beam_mixer.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^xsw0\s+\S+\s+ph0\s+\S+\s+\S+\s+sg13_lv_nmos\s+w=([0-9.]+)u} $text -> mixer]} {
        error "slice: no mixer switch xsw0 in spice/beam_mixer.spice"
    }
    set slice 0.0
    foreach clock {s r o z} {
        set slice [expr {$slice + [dict get $own $clock]}]
    }
    return [expr {$mixer + 2.0 * $slice}]
}

# driver input for one step: low while the step is on, with slower edges
proc slicebench::driver_points {step count vdd} {
    variable input_edge
    set saved $::slicechar::edge
    set ::slicechar::edge $input_edge
    set points [slicechar::clock_points $step $count 1]
    set ::slicechar::edge $saved
    set inverted {}
    foreach {time level} $points {
        lappend inverted $time [expr {$level ? 0 : $vdd}]
    }
    return $inverted
}

# transient deck of the slice and its 0 V twin
proc slicebench::deck {header netlist banks own vdd} {
    variable root
    variable line_wire
    variable finger
    set codes [llength $banks]
    set count [slicechar::first_period $codes]
    set lines [list "* Drawn slice phase error" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        ".include [file join $root spice beam_phases.spice]" \
        "" \
        "* supply and held inputs" \
        "vsupply vdd 0 $vdd" \
        "vinput input 0 $::slicechar::input" \
        "rinput input bb 50" \
        "xcbb bb 0 cap_cmim w=66.28u l=66.28u" \
        "vcharge bb bbslice 0" \
        "vzero zeroinput 0 0" \
        "rzero zeroinput bbzero 50" \
        "xcbbzero bbzero 0 cap_cmim w=66.28u l=66.28u" \
        "vzerocharge bbzero bbzeroslice 0" \
        "" \
        "* step lines through the final phase driver"]

    # The other slices and the mixer switch make up the gate of one phase line.
    # The twin counts as one of them.
    set line_gate [line_gate $own]
    foreach step {0 1 2 3} clock {s r o z} {
        set rest [expr {$line_gate - 2.0 * [dict get $own $clock]}]
        set fingers [expr {max(1, round($rest / $finger))}]
        lappend lines [slicechar::pwl v$clock ${clock}input [driver_points $step $count $vdd]] \
            "xdrive$clock ${clock}input $clock vdd 0 beam_phases_final" \
            "xgate$clock 0 $clock 0 0 sg13_lv_nmos w=[format %.2f $rest]u l=0.13u ng=$fingers" \
            "xwire$clock $clock 0 cparasitic c=$line_wire"
    }

    lappend lines "" "* bank code, trim and quadrant lines"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines [slicechar::pwl va$bit a${bit}source [slicechar::static_points $bit 0 $vdd $banks]] \
            "ra$bit a${bit}source a$bit 1k" \
            [slicechar::pwl vab$bit ab${bit}source [slicechar::static_points $bit 1 $vdd $banks]] \
            "rab$bit ab${bit}source ab$bit 1k"
    }
    set trim $::slicechar::trim
    for {set bit 0} {$bit < 3} {incr bit} {
        set on [expr {($trim >> $bit) & 1}]
        lappend lines "vt$bit t${bit}source 0 [expr {$on ? $vdd : 0}]" "rt$bit t${bit}source t$bit 1k" \
            "vtb$bit tb${bit}source 0 [expr {$on ? 0 : $vdd}]" "rtb$bit tb${bit}source tb$bit 1k"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vqs$bit qs${bit}source 0 [expr {$bit == 0 ? $vdd : 0}]" "rqs$bit qs${bit}source qs$bit 1k"
    }

    lappend lines "" "* slice, its 0 V twin and their bus loads" \
        "xslice bbslice s r o z a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0" \
        "+ qs3 qs2 qs1 qs0 out0 out1 out2 out3 vdd 0 beam_slice" \
        "xzero bbzeroslice s r o z a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0" \
        "+ qs3 qs2 qs1 qs0 zout0 zout1 zout2 zout3 vdd 0 beam_slice"
    for {set bus 0} {$bus < 4} {incr bus} {
        lappend lines "xcout$bus out$bus 0 cap_cmim w=14.09u l=14.09u" \
            "xczout$bus zout$bus 0 cap_cmim w=14.09u l=14.09u"
    }

    # Read the 3/4 capacitors as o starts to rise, after r has let go.
    set threshold [format %.4f [expr {0.2 * $vdd}]]
    lappend lines "" "* last period of every code"
    for {set code 0} {$code < $codes} {incr code} {
        set number [expr {[slicechar::first_period [expr {$code + 1}]] - 1}]
        set from [slicechar::at [expr {[slicechar::phase_start $number 0] - $::slicechar::quarter / 2.0}]]
        set to [slicechar::at [expr {[slicechar::phase_start $number 1] + $::slicechar::quarter / 2.0}]]
        set sampled [slicechar::at [expr {[slicechar::phase_start $number 1] + $::slicechar::quarter / 2.0}]]
        set rise [expr {$number + 1}]
        lappend lines \
            ".meas tran vca$code find v(xslice.ca) when v(o)=$threshold rise=$rise" \
            ".meas tran vcb$code find v(xslice.cb) when v(o)=$threshold rise=$rise" \
            ".meas tran charge$code integ i(vcharge) from=$from to=$to" \
            ".meas tran level$code find v(bb) at=$sampled" \
            ".meas tran zca$code find v(xzero.ca) when v(o)=$threshold rise=$rise" \
            ".meas tran zcb$code find v(xzero.cb) when v(o)=$threshold rise=$rise" \
            ".meas tran zcharge$code integ i(vzerocharge) from=$from to=$to" \
            ".meas tran zlevel$code find v(bbzero) at=$sampled"
    }
    lappend lines "" \
        ".options reltol=1e-4" \
        ".save v(xslice.ca) v(xslice.cb) v(bb) i(vcharge) v(xzero.ca) v(xzero.cb) v(bbzero) i(vzerocharge) v(o)" \
        ".tran 2p [slicechar::at [slicechar::phase_start $count 0]]" \
        ".end"
    return [join $lines \n]
}

# small-signal deck for the fixed part of each side, every switch open
proc slicebench::fixed_deck {header netlist} {
    set lines [list "* Fixed part of the alpha and 1-alpha nodes" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        "vna na 0 dc 0 ac 1" \
        "vnb nb 0 dc 0 ac 1" \
        "vsupply vdd 0 {vdd}" \
        "xslice na nb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 beam_slice_probe" \
        ".control" \
        "ac lin 1 1g 1g" \
        "let fixed_na = abs(imag(i(vna))) / (2 * pi * 1e9) * 1e15" \
        "let fixed_nb = abs(imag(i(vnb))) / (2 * pi * 1e9) * 1e15" \
        "print fixed_na fixed_nb" \
        ".endc" \
        ".end"]
    return [join $lines \n]
}

# copy of the extracted slice with na and nb brought out as ports
proc slicebench::probe_netlist {netlist target} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set count [regsub -nocase -line {^\.subckt\s+beam_slice\s} $text ".subckt beam_slice_probe na nb " text]
    if {$count != 1} {
        error "slice: no .subckt beam_slice line in $netlist"
    }
    regsub -nocase -all -line {^\.ends\s+beam_slice\s*$} $text ".ends beam_slice_probe" text
    set channel [open $target w]
    puts $channel $text
    close $channel
}

proc slicebench::ngspice {folder deck} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    set channel [open [file join $folder [file rootname $deck].log] w]
    puts -nonewline $channel $log
    close $channel
    if {$status != 0} {
        error "ngspice failed on $deck, see [file rootname $deck].log"
    }
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*$|^.*Timestep too small.*$|^.*aborted.*$} $log match]} {
        error "ngspice reported '$match' on $deck"
    }
    if {[regexp -line {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        puts "slice: $deck took $seconds s of CPU"
    }
    return $log
}

proc slicebench::main {} {
    variable root
    set folder [setting DIR]
    set header [setting HEADER]
    set netlist [setting NETLIST]
    set vdd [setting VDD]
    set corner [setting CORNER]
    set banks [bank_codes]
    set own [own_gate [file join $root spice beam_slice.spice]]
    puts "slice: $corner, bank codes $banks at trim $::slicechar::trim, own gate $own um, [line_gate $own] um on each phase line"

    # fixed part of each side
    probe_netlist $netlist [file join $folder slice_probe.spice]
    set channel [open [file join $folder slice_fixed.sp] w]
    puts $channel [fixed_deck $header [file join $folder slice_probe.spice]]
    close $channel
    set log [ngspice $folder slice_fixed.sp]
    set fixed [slicechar::read_measurements $log {fixed_na fixed_nb}]

    # eight codes in one transient
    set channel [open [file join $folder slice.sp] w]
    puts $channel [deck $header $netlist $banks $own $vdd]
    close $channel
    set log [ngspice $folder slice.sp]
    set names {}
    for {set code 0} {$code < 8} {incr code} {
        foreach name {vca vcb charge level zca zcb zcharge zlevel} {
            lappend names $name$code
        }
    }
    set values [slicechar::read_measurements $log $names]

    # phase of every code against the ideal steps, both about their mean
    set phases {}
    set ideal {}
    for {set code 0} {$code < 8} {incr code} {
        set result [slicechar::code_result $values $code $::slicechar::input]
        lappend phases [dict get $result phase]
        lappend ideal [expr {5.625 + 11.25 * $code}]
        puts [format "phase_code%d_deg = %.3f" $code [dict get $result phase]]
    }
    puts [format "fixed_na_ff = %.2f" [dict get $fixed fixed_na]]
    puts [format "fixed_nb_ff = %.2f" [dict get $fixed fixed_nb]]
    puts [format "rms_phase_err_deg = %.3f" [measure::rms_phase_error $phases $ideal]]
}

if {[catch {slicebench::main} message]} {
    puts stderr "slice: $message"
    exit 1
}
