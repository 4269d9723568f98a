# Phase steps after trim

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]

set folder [element::setting DIR]
set corner [element::setting CORNER]
puts "phase: $corner, building the control logic"
set binary [element::build_ctrl $folder]
set map [dict get [element::ctrl $binary ""] map]

# trim search at the first code
lassign [dict get $map 0] bank quad
set trim [element::trim_search $folder $binary $bank $quad]
puts "phase: trim code $trim"

# eight codes of one quadrant in one transient, with the slice characterised beside it
set f_if 75e6
set settle 3e-9
set period [expr {1.0 / $f_if}]
set first 5e-9
set step [expr {$settle + $period}]
set schedule {}
for {set code 0} {$code < 8} {incr code} {
    lassign [dict get $map $code] bank quad
    lappend schedule [list [expr {$code == 0 ? 0 : $first + $code * $step}] $bank $quad $trim]
}
set stop [expr {$first + 8 * $step}]
set sweep [element::deck $folder sweep [dict create \
    params [dict create f_if 75meg rf_amp 0.02] \
    schedule $schedule stop $stop start [expr {$first + $settle}] \
    vectors {v(bbip)-v(bbin)}]]
set characterisation [open "|tclsh [list [file join $element::root benches slice_char.tcl]] [list [element::setting HEADER]] [list [element::setting NETLIST]] [list $folder] 2>@1" r]
puts "phase: eight-code sweep of [format %.1f [expr {$stop * 1e9}]] ns"
element::run $folder [list $sweep]
set slice_log [read $characterisation]
if {[catch {close $characterisation} message]} {
    error "phase: the slice characterisation failed: $message\n$slice_log"
}
puts -nonewline $slice_log

# phase and amplitude of each code
set rows [element::table $folder sweep 2]
set times [measure::column $rows 0]
set values [measure::column $rows 1]
set phases {}
set amplitudes {}
set ideal {}
for {set code 0} {$code < 8} {incr code} {
    set start [expr {$first + $code * $step + $settle}]
    set bin [measure::dft_bin $times $values $f_if $start [expr {$start + $period}]]
    lappend phases [measure::angle_deg $bin]
    lappend amplitudes [measure::magnitude $bin]
    lappend ideal [expr {5.625 + 11.25 * $code}]
}
foreach code {0 1 2 3 4 5 6 7} relative [measure::relative_phases $phases] wanted [measure::relative_phases $ideal] level [measure::relative_db $amplitudes] {
    puts [format "phase_code%d_deg = %.3f" $code $relative]
    puts [format "phase_error_code%d_deg = %.3f" $code [measure::wrap_deg [expr {$relative - $wanted}]]]
    puts [format "amp_code%d_db = %.3f" $code $level]
}

# in-band gain on the weakest code
lassign [measure::lowest $amplitudes] weakest
lassign [dict get $map $weakest] bank quad
set f_gain 37.5e6
set gain_period [expr {1.0 / $f_gain}]
set gain_start 5e-9
set gain [element::deck $folder gain [dict create \
    params [dict create f_if 37.5meg rf_amp 0.02] \
    schedule [list [list 0 $bank $quad $trim]] \
    stop [expr {$gain_start + $gain_period}] start $gain_start \
    vectors {v(bbip)-v(bbin) v(rf)}]]
puts "phase: gain run on code $weakest"
element::run $folder [list $gain]
set rows [element::table $folder gain 3]
set times [measure::column $rows 0]
set output [measure::magnitude [measure::dft_bin $times [measure::column $rows 1] $f_gain $gain_start [expr {$gain_start + $gain_period}]]]
set input [measure::magnitude [measure::dft_bin $times [measure::column $rows 2] [expr {2.4e9 + $f_gain}] $gain_start [expr {$gain_start + $gain_period}]]]

puts "trim_code = $trim"
puts "gain_code = $weakest"
puts [format "single_gain_db = %.3f" [measure::ratio_db $output $input]]
puts [format "gain_db = %.3f" [expr {[measure::ratio_db $output $input] + 12.0}]]
puts [format "rms_phase_err_deg = %.3f" [measure::rms_phase_error $phases $ideal]]
puts [format "rms_amp_err_db = %.3f" [measure::rms_amplitude_error $amplitudes]]
