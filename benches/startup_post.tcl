# Start-up time of the four phases, and the LO edge that starts them

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

set vdd $::env(SIGNOFF_VDD)
set folder $::env(SIGNOFF_DIR)
set period [expr {1.0 / 2.4e9}]
set rows [measure::read_table [file join $folder startup_phases.txt] 5]
set times [measure::column $rows 0]
set phases {}
foreach index {1 2 3 4} {
    lappend phases [measure::crossings $times [measure::column $rows $index] [expr {$vdd / 2.0}]]
}
set start [measure::ordered_from $phases $period]
puts [format "startup: four ordered phases from %.3f ns after the supply ramp starts" [expr {$start * 1e9}]]
puts [format "phases_ns = %.3f" [expr {$start * 1e9}]]

# compare the ph0 edges of the releases at both ends of the allowed span
set reference [lindex $phases 0 0]
set shift 0.0
foreach name {early late} {
    set rows [measure::read_table [file join $folder startup_$name.txt] 2]
    set rises [lindex [measure::crossings [measure::column $rows 0] [measure::column $rows 1] [expr {$vdd / 2.0}]] 0]
    set offset [measure::edge_offset $reference $rises [expr {$start + 1e-9}]]
    puts [format "startup: %s release moves ph0 by %.1f ps" $name [expr {$offset * 1e12}]]
    set shift [expr {max($shift, abs($offset))}]
}
puts [format "window_shift_ps = %.1f" [expr {$shift * 1e12}]]

# a release inside the allowed span must start the ring on the same LO edge
if {$shift > $period / 8.0} {
    puts stderr "startup: a release inside the allowed span started the phases on another LO edge"
    exit 1
}
