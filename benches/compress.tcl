# Transistor power sweep for the compression fit

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]

set folder [element::setting DIR]
puts "compress: [element::setting CORNER], control logic for the map of phase code 0"
set binary [element::build_ctrl $folder]
lassign [dict get [element::ctrl $binary ""] map 0] bank quad

# five available powers at mid trim, two runs at a time
set f_if 150e6
set period [expr {1.0 / $f_if}]
set start 5e-9
set levels {-20 -10 -5 0 5}
set decks {}
foreach level $levels {
    set amplitude [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $level / 10.0))}]
    set name [string map {- m} level$level]
    lappend decks [element::deck $folder $name [dict create \
        params [dict create f_if $f_if rf_amp $amplitude] \
        schedule [list [list 0 $bank $quad 4]] \
        stop [expr {$start + $period}] start $start \
        vectors {v(bbip)-v(bbin) v(rf)}]]
}
for {set index 0} {$index < [llength $decks]} {incr index 2} {
    set pair [lrange $decks $index [expr {$index + 1}]]
    puts "compress: running [join [lmap deck $pair {file tail $deck}] { }]"
    element::run $folder $pair
}

# gain at each level
set small {}
foreach level $levels {
    set rows [element::table $folder [string map {- m} level$level] 3]
    set times [measure::column $rows 0]
    set output [measure::magnitude [measure::dft_bin $times [measure::column $rows 1] $f_if $start [expr {$start + $period}]]]
    set input [measure::magnitude [measure::dft_bin $times [measure::column $rows 2] [expr {2.4e9 + $f_if}] $start [expr {$start + $period}]]]
    set gain [measure::ratio_db $output $input]
    if {$small eq ""} {
        set small $gain
    }
    puts [format "sweep_gain_%s_db = %.3f" [string map {- m} ${level}dbm] $gain]
    puts [format "sweep_compression_%s_db = %.3f" [string map {- m} ${level}dbm] [expr {$small - $gain}]]
}
