# Element runs

package require Tcl 8.6

namespace eval element {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable edge 20e-12
    variable f_lo 2.4e9
    variable s11_start 9e-9
    variable s11_periods 1
    variable sweep_f_if 75e6
    variable sweep_settle 1e-9
    variable sweep_first 8e-9
    variable step fine
    variable steps {fine {} coarse {10e-12 10}}
}
source [file join $element::root tcl measure.tcl]

# read the sign-off environment
proc element::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "element: SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# levels of the static lines for one setting
proc element::levels {bank quad trim vdd} {
    set levels [dict create]
    for {set bit 0} {$bit < 5} {incr bit} {
        set on [expr {($bank >> $bit) & 1}]
        dict set levels a$bit [expr {$on ? $vdd : 0.0}]
        dict set levels ab$bit [expr {$on ? 0.0 : $vdd}]
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        set on [expr {($trim >> $bit) & 1}]
        dict set levels t$bit [expr {$on ? $vdd : 0.0}]
        dict set levels tb$bit [expr {$on ? 0.0 : $vdd}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set levels quad$bit [expr {(($quad >> $bit) & 1) ? $vdd : 0.0}]
    }
    return $levels
}

# PWL sources for a schedule of {time bank quad trim}
proc element::control_sources {schedule vdd} {
    variable edge
    set points [dict create]
    foreach entry $schedule {
        lassign $entry time bank quad trim
        dict for {line level} [levels $bank $quad $trim $vdd] {
            if {![dict exists $points $line]} {
                dict set points $line [list 0 $level]
                continue
            }
            set last [lindex [dict get $points $line] end]
            if {$last != $level} {
                dict lappend points $line $time $last [expr {$time + $edge}] $level
            }
        }
    }
    set lines {}
    dict for {line values} $points {
        lappend lines "V$line ${line}_source 0 pwl([join $values { }])"
    }
    return $lines
}

# write one element deck
# settings: params (dict), schedule, stop, start (first time that a
# measurement reads), vectors (expressions written to the table in this order),
# and optionally lines (extra deck lines after the rig).
# The rig holds the sources and loads around the element, and the time step
# is the one that the bench set in element::step.
# Saving begins half a nanosecond early, because ngspice's first saved point
# lies a little after the start that it is given.
proc element::deck {folder name settings {rig element_rig.inc}} {
    variable root
    variable step
    set vdd [setting VDD]
    set lines [list "* element run $name" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]" \
        ".include [file join $root spice beam_element.spice]" \
        ".include [file join $root benches $rig]"]
    set params {}
    dict for {key value} [dict get $settings params] {
        lappend params "$key=$value"
    }
    if {[llength $params] > 0} {
        lappend lines ".param [join $params { }]"
    }
    if {[dict exists $settings lines]} {
        lappend lines {*}[dict get $settings lines]
    }
    lappend lines {*}[control_sources [dict get $settings schedule] $vdd]
    lappend lines {*}[step_options $step]
    set vectors [dict get $settings vectors]
    set saves {}
    foreach vector $vectors {
        foreach node [regexp -all -inline {[vi]\([^)]*\)} $vector] {
            lappend saves $node
        }
    }
    lappend lines ".control" "set wr_singlescale" \
        "save [join [lsort -unique $saves] { }]" \
        [tran_line $step [dict get $settings stop] [expr {[dict get $settings start] - 0.5e-9}]] \
        "wrdata $name.txt [join $vectors { }]" \
        ".endc" ".end"
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# options and transient line of a time step
# A fine run keeps the 5 ps print step as its step cap. A coarse run lifts the
# cap to 10 ps and loosens trtol to 10; the cap alone saves little, because the
# truncation error then holds most steps near 6 ps.
proc element::step_setting {step} {
    variable steps
    if {![dict exists $steps $step]} {
        error "element: unknown time step '$step'"
    }
    return [dict get $steps $step]
}

proc element::step_options {step} {
    set setting [step_setting $step]
    if {[llength $setting] == 0} {
        return {}
    }
    return [list ".options trtol=[lindex $setting 1]"]
}

proc element::tran_line {step stop start} {
    set setting [step_setting $step]
    set line "tran 5p $stop $start"
    if {[llength $setting] == 0} {
        return $line
    }
    return "$line [lindex $setting 0]"
}

# run decks side by side, one ngspice each
# Each ngspice writes its log straight to a file. Read through pipes one after
# another, a run whose log outgrew the pipe's buffer stopped until the runs
# ahead of it had ended, so the decks ran one at a time.
proc element::run {folder decks} {
    set pipes {}
    set here [pwd]
    cd $folder
    foreach deck $decks {
        lappend pipes [open "|ngspice -b [list $deck] >& [list [file rootname $deck].log]" w]
    }
    cd $here
    set failures {}
    foreach pipe $pipes deck $decks {
        set status [catch {close $pipe} message]
        if {$status != 0} {
            lappend failures "[file tail $deck]: ngspice exited with '$message'"
        }
        set path [file rootname $deck].log
        if {![file exists $path]} {
            lappend failures "[file tail $deck]: no log"
            continue
        }
        set channel [open $path r]
        set log [read $channel]
        close $channel
        foreach line [split $log \n] {
            if {[regexp {^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|Unable to open} $line]} {
                lappend failures "[file tail $deck]: $line"
                break
            }
        }
    }
    if {[llength $failures] > 0} {
        error "element: [join $failures {; }]"
    }
}

# read a run's table
proc element::table {folder name columns} {
    return [measure::read_table [file join $folder $name.txt] $columns]
}

# build the control logic and its tester once
proc element::build_ctrl {folder} {
    variable root
    set binary [file join $folder ctrl.vvp]
    exec iverilog -g2012 -I [file join $root rtl] -o $binary \
        [file join $root rtl beam_ctrl.sv] [file join $root benches trim_tester.sv]
    return $binary
}

# run the control logic with the answers given so far
# Returns a dict with map (phase code to {bank quad}) and either request or code.
proc element::ctrl {binary answers} {
    set output [exec vvp -n $binary +answers=$answers]
    set result [dict create map [dict create]]
    foreach line [split $output \n] {
        if {[regexp {^map_(\d+) = (\d+) (\d+)$} $line -> code bank quad]} {
            dict set result map $code [list $bank $quad]
        } elseif {[regexp {^trim_request = (\d+)$} $line -> code]} {
            dict set result request $code
        } elseif {[regexp {^trim_code = (\d+)$} $line -> code]} {
            dict set result code $code
        }
    }
    if {[dict size [dict get $result map]] != 32} {
        error "element: the control logic printed [dict size [dict get $result map]] map entries, not 32"
    }
    if {![dict exists $result request] && ![dict exists $result code]} {
        error "element: the control logic gave neither a request nor a code:\n$output"
    }
    return $result
}

# one S11 pair at exactly f_LO
# The RF source runs at 0 and 180 degrees; whole LO periods once the
# baseband nodes have settled. At ss_hot a window from 8 ns read the
# conductance up to 0.09 mS above a window 2 ns later, a sixth of one trim
# step, so the window opens at 9 ns. The two decks run one after the other,
# because in a sign-off that already runs four benches at a time a second
# ngspice per pair cost more CPU than it saved in wall time.
proc element::s11_pair {folder tag bank quad trim} {
    variable f_lo
    variable s11_start
    variable s11_periods
    set stop [expr {$s11_start + $s11_periods / $f_lo}]
    set decks {}
    foreach phase {0 180} {
        set settings [dict create \
            params [dict create f_rf 2.4g rf_amp 0.02 rf_phase $phase] \
            schedule [list [list 0 $bank $quad $trim]] \
            stop $stop start $s11_start \
            vectors {v(rf) i(vrfsense)}]
        lappend decks [deck $folder ${tag}_$phase $settings]
    }
    foreach deck $decks {
        run $folder [list $deck]
    }
    set bins {}
    foreach phase {0 180} {
        set rows [table $folder ${tag}_$phase 3]
        set times [measure::column $rows 0]
        foreach index {1 2} {
            lappend bins [measure::dft_bin $times [measure::column $rows $index] $f_lo $s11_start $stop]
        }
    }
    set impedance [measure::input_impedance {*}$bins]
    return [list $impedance [measure::s11_db $impedance]]
}

# trim search on transistors, through the control logic
# Returns {code readings}, with the impedance read at each code of the search.
proc element::trim_search {folder binary bank quad} {
    set answers ""
    set readings [dict create]
    for {set step 0} {$step < 4} {incr step} {
        set result [ctrl $binary $answers]
        if {[dict exists $result code]} {
            return [list [dict get $result code] $readings]
        }
        set trim [dict get $result request]
        lassign [s11_pair $folder search$step $bank $quad $trim] impedance
        dict set readings $trim $impedance

        # compare the conductance with its threshold
        set admittance [measure::admittance $impedance]
        lassign $admittance conductance susceptance
        set threshold [measure::conductance_threshold $admittance]
        set compare [measure::trim_compare $admittance]
        puts [format "trim search: step %d code %d Re(Zin) %.1f ohm Im(Zin) %.1f ohm G %.2f mS B %.2f mS threshold %.2f mS compare %d" \
            [expr {$step + 1}] $trim {*}$impedance [expr {$conductance * 1e3}] [expr {$susceptance * 1e3}] [expr {$threshold * 1e3}] $compare]
        append answers $compare
    }
    error "element: the trim search did not end after three answers"
}

# control logic, its map and the trim code that the search keeps at phase code 0
proc element::trimmed {folder} {
    set binary [build_ctrl $folder]
    set map [dict get [ctrl $binary ""] map]
    lassign [dict get $map 0] bank quad
    lassign [trim_search $folder $binary $bank $quad] trim readings
    return [dict create binary $binary map $map trim $trim bank $bank quad $quad readings $readings]
}

# true in a mismatch sample, false in the nominal run of a corner
proc element::sample_run {} {
    return [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
}

# end of a sweep over a number of phase codes
proc element::sweep_stop {count} {
    variable sweep_f_if
    variable sweep_settle
    variable sweep_first
    return [expr {$sweep_first + $count * ($sweep_settle + 1.0 / $sweep_f_if) - $sweep_settle}]
}

# deck of one sweep over a list of phase codes
# Each code holds for a settling time and then for one IF period, which is read.
# The first code is held from the start and read from 8 ns, once the baseband
# has settled (from 5 ns it read 0.8 degrees off at tt).
proc element::sweep_deck {folder name map codes trim} {
    variable sweep_f_if
    variable sweep_settle
    variable sweep_first
    set step [expr {$sweep_settle + 1.0 / $sweep_f_if}]
    set schedule {}
    set index 0
    foreach code $codes {
        lassign [dict get $map $code] bank quad
        lappend schedule [list [expr {$index == 0 ? 0 : $sweep_first + $index * $step - $sweep_settle}] $bank $quad $trim]
        incr index
    }
    return [deck $folder $name [dict create \
        params [dict create f_if $sweep_f_if rf_amp 0.02] \
        schedule $schedule stop [sweep_stop [llength $codes]] start $sweep_first \
        vectors {v(bbip)-v(bbin)}]]
}

# phase and amplitude of each code of a sweep
# Returns {phases amplitudes}, one entry per code in sweep order.
proc element::sweep_read {folder name count} {
    variable sweep_f_if
    variable sweep_settle
    variable sweep_first
    set period [expr {1.0 / $sweep_f_if}]
    set rows [table $folder $name 2]
    set times [measure::column $rows 0]
    set values [measure::column $rows 1]
    set phases {}
    set amplitudes {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$sweep_first + $index * ($sweep_settle + $period)}]
        set bin [measure::dft_bin $times $values $sweep_f_if $start [expr {$start + $period}]]
        lappend phases [measure::angle_deg $bin]
        lappend amplitudes [measure::magnitude $bin]
    }
    return [list $phases $amplitudes]
}
