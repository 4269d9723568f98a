# Start-up time of the four phases, and the LO edge that starts them

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

set vdd $::env(SIGNOFF_VDD)
set folder $::env(SIGNOFF_DIR)
set period [expr {1.0 / 2.4e9}]
set threshold [expr {$vdd / 2.0}]
set rows [measure::read_table [file join $folder startup_phases.txt] 6]
set times [measure::column $rows 0]
set phases {}
foreach index {1 2 3 4} {
    lappend phases [measure::crossings $times [measure::column $rows $index] $threshold]
}
set start [measure::ordered_from $phases $period]
set after [expr {$start + 1e-9}]
puts [format "startup: four ordered phases from %.3f ns after the supply ramp starts" [expr {$start * 1e9}]]
puts [format "phases_ns = %.3f" [expr {$start * 1e9}]]

# ph0 of the other elements' clock path against the element's, at every release
set reference [lindex $phases 0 0]
set array_rises [lindex [measure::crossings $times [measure::column $rows 5] $threshold] 0]
set skews [dict create nominal [measure::edge_offset $reference $array_rises $after]]
set shifts [dict create]
foreach name {early late} {
    set rows [measure::read_table [file join $folder startup_$name.txt] 3]
    set times [measure::column $rows 0]
    set rises [lindex [measure::crossings $times [measure::column $rows 1] $threshold] 0]
    set array_rises [lindex [measure::crossings $times [measure::column $rows 2] $threshold] 0]
    dict set shifts $name [measure::edge_offset $reference $rises $after]
    dict set skews $name [measure::edge_offset $rises $array_rises $after]
}

# compare the ph0 edges of the releases at both ends of the allowed span
set shift 0.0
dict for {name offset} $shifts {
    puts [format "startup: %s release moves ph0 by %.1f ps" $name [expr {$offset * 1e12}]]
    set shift [expr {max($shift, abs($offset))}]
}
puts [format "window_shift_ps = %.1f" [expr {$shift * 1e12}]]

# keep the largest skew between the two clock paths, with its sign
set skew 0.0
dict for {name offset} $skews {
    puts [format "startup: %s release, array ph0 %.1f ps after the element's" $name [expr {$offset * 1e12}]]
    if {abs($offset) > abs($skew)} {
        set skew $offset
    }
}
puts [format "array_skew_ps = %.1f" [expr {$skew * 1e12}]]

# every ring must start on the same LO edge
set failed 0
if {$shift > $period / 8.0} {
    puts stderr "startup: a release inside the allowed span started the phases on another LO edge"
    set failed 1
}
if {abs($skew) > $period / 8.0} {
    puts stderr "startup: two dividers released by one lorst started on different LO edges"
    set failed 1
}
exit $failed
