# Start-up time of the four phases

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

set vdd $::env(SIGNOFF_VDD)
set rows [measure::read_table [file join $::env(SIGNOFF_DIR) startup_phases.txt] 5]
set times [measure::column $rows 0]
set phases {}
foreach index {1 2 3 4} {
    lappend phases [measure::crossings $times [measure::column $rows $index] [expr {$vdd / 2.0}]]
}
set start [measure::ordered_from $phases [expr {1.0 / 2.4e9}]]
puts [format "startup: four ordered phases from %.3f ns after the supply ramp starts" [expr {$start * 1e9}]]
puts [format "phases_ns = %.3f" [expr {$start * 1e9}]]
