# Input match after trim

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]

set folder [element::setting DIR]
puts "match: [element::setting CORNER], trim search at phase code 0"
set setting [element::trimmed $folder]
set trim [dict get $setting trim]

# measure at the code that the search keeps
lassign [element::s11_pair $folder final [dict get $setting bank] [dict get $setting quad] $trim] impedance s11
puts [format "match: code %d Zin %.1f %+.1fj ohm" $trim {*}$impedance]
puts "trim_code = $trim"
puts [format "zin_re_ohm = %.2f" [lindex $impedance 0]]
puts [format "zin_im_ohm = %.2f" [lindex $impedance 1]]
puts [format "s11_db = %.2f" $s11]
