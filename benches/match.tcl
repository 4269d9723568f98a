# Input match after trim

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]

set folder [element::setting DIR]
puts "match: [element::setting CORNER], trim search at phase code 0"
set setting [element::trimmed $folder]
set trim [dict get $setting trim]

# measure at the code that the search keeps
# Every code that the search can keep, except 0, is one that it has read, and
# a new pair at that code would run the same two decks again.
set readings [dict get $setting readings]
if {[dict exists $readings $trim]} {
    set impedance [dict get $readings $trim]
    puts "match: code $trim as read in the search"
} else {
    lassign [element::s11_pair $folder final [dict get $setting bank] [dict get $setting quad] $trim] impedance
}
set s11 [measure::s11_db $impedance]
lassign [measure::admittance $impedance] conductance susceptance
puts [format "match: code %d Zin %.1f %+.1fj ohm, Yin %.2f %+.2fj mS" $trim {*}$impedance [expr {$conductance * 1e3}] [expr {$susceptance * 1e3}]]
puts "trim_code = $trim"
puts [format "zin_re_ohm = %.2f" [lindex $impedance 0]]
puts [format "zin_im_ohm = %.2f" [lindex $impedance 1]]
puts [format "g_ms = %.2f" [expr {$conductance * 1e3}]]
puts [format "b_ms = %.2f" [expr {$susceptance * 1e3}]]
puts [format "s11_db = %.2f" $s11]
