# Input match after trim

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]

set folder [element::setting DIR]
puts "match: [element::setting CORNER], building the control logic"
set binary [element::build_ctrl $folder]
set map [dict get [element::ctrl $binary ""] map]
lassign [dict get $map 0] bank quad

# search, then measure at the code that it keeps
set trim [element::trim_search $folder $binary $bank $quad]
lassign [element::s11_pair $folder final $bank $quad $trim] impedance s11
puts [format "match: code %d Zin %.1f %+.1fj ohm" $trim {*}$impedance]
puts "trim_code = $trim"
puts [format "zin_re_ohm = %.2f" [lindex $impedance 0]]
puts [format "zin_im_ohm = %.2f" [lindex $impedance 1]]
puts [format "s11_db = %.2f" $s11]
