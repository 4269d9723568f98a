# Idle load against four live elements

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]

set folder [element::setting DIR]
puts "idle_check: [element::setting CORNER], one element with the idle load against four live elements"
set binary [element::build_ctrl $folder]
lassign [dict get [element::ctrl $binary ""] map 0] bank quad

# one IF period at f_LO/64 on phase code 0, trim 4
# The window opens once the baseband has settled, and a second window 2 ns
# later shows that it has.
set f_if [expr {$element::f_lo / 64.0}]
set period [expr {1.0 / $f_if}]
set starts {9e-9 11e-9}
set decks {}
foreach {name rig} {single element_rig.inc four element_four.inc} {
    lappend decks [element::deck $folder $name [dict create \
        params [dict create f_if $f_if rf_amp 0.02] \
        schedule [list [list 0 $bank $quad 4]] \
        stop [expr {[lindex $starts end] + $period}] start [lindex $starts 0] \
        vectors {v(bbip)-v(bbin)}] $rig]
}
element::run $folder $decks

# coherent gain of four over one in each window
foreach start $starts {
    set amplitudes {}
    foreach name {single four} {
        set rows [element::table $folder $name 2]
        set bin [measure::dft_bin [measure::column $rows 0] [measure::column $rows 1] $f_if $start [expr {$start + $period}]]
        lappend amplitudes [measure::magnitude $bin]
        puts [format "idle_check: window from %.0f ns, %s %.3f mV" [expr {$start * 1e9}] $name [expr {1e3 * [lindex $amplitudes end]}]]
    }
    set ratio [measure::ratio_db [lindex $amplitudes 1] [lindex $amplitudes 0]]
    puts [format "idle_check: window from %.0f ns, four over one %.3f dB" [expr {$start * 1e9}] $ratio]
}
puts [format "four_over_one_db = %.3f" $ratio]
