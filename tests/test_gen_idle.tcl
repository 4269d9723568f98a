# Idle load generator tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl gen_idle.tcl]
source [file join $root tests harness.tcl]

# line of the generated text that starts with this name
proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no line $name"
}

# parameter of a device line
proc parameter {line key} {
    foreach field $line {
        if {[regexp "^$key=(\\S+)\$" $field -> value]} {
            return $value
        }
    }
    error "no $key in '$line'"
}

# nodes of a small slice, ca and cb drawn with unequal wiring and junctions
puts "nodes of the slice"
set parsed [idle::parse [read_case idle_slice.spice]]
set alpha [idle::node $parsed ca]
set complement [idle::node $parsed cb]
expect_near "ca wiring to every other net" [dict get $alpha wiring] 15e-15 1e-20
expect_near "cb wiring to every other net" [dict get $complement wiring] 30e-15 1e-20
expect_near "units on ca" [dict get $alpha area] 25.92e-12 1e-18
expect_near "units' edge on ca" [dict get $alpha edge] 28.8e-6 1e-12
expect_near "steering junction on ca" [dict get $alpha r area] 4e-12 1e-18
expect_near "steering junction on cb, drawn turned round" [dict get $complement r area] 5e-12 1e-18
expect_near "steering junction on the bank side of cb" [dict get $complement r other_area] 3e-12 1e-18
expect_near "steering perimeter on cb" [dict get $complement r edge] 30e-6 1e-12
expect_near "output junction on ca" [dict get $alpha o area] 7e-12 1e-18
expect_near "empty junction on cb, drawn turned round" [dict get $complement z area] 3e-12 1e-18
expect_near "quadrant junction on the shared node" [dict get $alpha q area] 5e-12 1e-18
expect_near "quadrant junction on the bus" [dict get $alpha q other_area] 6e-12 1e-18
expect_equal "empty switch leads to vss" [dict get $alpha z other] vss

# bank sides at code 0: na alone, nb with the bit behind its closed switch
puts "bank sides"
expect_equal "alpha side is na alone" [dict get $alpha side nets] na
expect_equal "1-alpha side takes bit0 through ab0" [dict get $complement side nets] {nb bit0}
expect_near "na wiring" [dict get $alpha side wiring] 1e-15 1e-21
expect_near "nb and bit0 wiring, less their coupling to each other" [dict get $complement side wiring] 4e-15 1e-21
expect_near "no units on na" [dict get $alpha side area] 0.0 1e-18
expect_near "bit0's unit on the 1-alpha side" [dict get $complement side area] 12.96e-12 1e-18
expect_near "sampling junctions of nb and bit0" [dict get $complement side s area] 6e-13 1e-19
expect_near "sampling width of nb and bit0" [dict get $complement side s w] 1.8e-6 1e-12
expect_near "empty junctions of nb and bit0" [dict get $complement side z area] 3e-13 1e-19
expect_near "open bank switch on na" [dict get $alpha side junctions area] 1e-13 1e-19
expect_near "both bank switches on the 1-alpha side, the closed one with both ends" [dict get $complement side junctions area] 5e-13 1e-19

# branches of three idle elements, half on each side
puts "branches"
set text [idle::branches $alpha $complement]
expect_equal "sixteen capacitors on each side" [regexp -all -line {^xc\d\d[ab] } $text] 32
expect_equal "bank units on the 1-alpha side only" [regexp -all -line {^xcn\d\d[ab] } $text] 16
expect_equal "lines of the sixteen branches" [llength [split $text \n]] 336
expect_equal "wiring of one and a half elements on ca" [lindex [line_of $text Cwire21a] 3] 22.50f
expect_equal "wiring of one and a half elements on cb" [lindex [line_of $text Cwire21b] 3] 45.00f
expect_equal "bank side wiring on cb" [lindex [line_of $text Cwiren21b] 3] 6.00f
set width [fingers::value [parameter [line_of $text xc21a] w]]
set length [fingers::value [parameter [line_of $text xc21a] l]]
expect_near "strip area of one and a half elements' units" [expr {$width * $length}] 38.88e-12 1e-16
expect_near "strip perimeter of one and a half elements' units" [expr {2.0 * ($width + $length)}] 43.2e-6 1e-10
expect_equal "output switch on phase 2" [lrange [line_of $text xmo21a] 1 3] {c21a gate2 x21a}
expect_equal "empty switch one phase later" [lrange [line_of $text xmz21b] 1 3] {c21b gate3 vss}
expect_equal "empty switch of phase 3 on phase 0" [lrange [line_of $text xmz33a] 1 3] {c33a gate0 vss}
expect_equal "steering one phase earlier, onto the bank side" [lrange [line_of $text xmr21b] 1 3] {c21b gate1 n21b}
expect_equal "bank side sampled two phases earlier" [lrange [line_of $text xmsn21b] 1 3] {n21b gate0 vss}
expect_equal "bank side emptied with the capacitor" [lrange [line_of $text xmzn21b] 1 3] {n21b gate3 vss}
expect_equal "bus 1 is out1" [lrange [line_of $text xmq21a] 1 3] {x21a hold out1}
expect_equal "bus 3 is out3" [lrange [line_of $text xmq03b] 1 3] {x03b hold out3}
expect_equal "one and a half devices per switch" [parameter [line_of $text xmo21a] m] 1.5
expect_equal "output width" [parameter [line_of $text xmo21a] w] 3e-05
expect_equal "steering junction on cb's capacitor" [parameter [line_of $text xmr21b] ad] 5e-12

# rectangle of a given area and perimeter
puts "rectangle"
expect_equal "2 by 3 from an area of 6 and a perimeter of 10" [idle::rectangle 6.0 10.0] {2.0 3.0}
expect_equal "square" [idle::rectangle 4.0 8.0] {2.0 2.0}
expect_error "perimeter too short for the area" {idle::rectangle 6.0 9.0}
expect_error "no area" {idle::rectangle 0.0 9.0}

# generated part between its marks
puts "splice"
set idle [idle::splice [read_case idle_load.spice] $text build/extracted/beam_slice_merged.spice]
expect_equal "old branch removed" [string first xold $idle] -1
expect_equal "text ahead kept" [string match "* Idle elements\n*Egate0 gate0 vss ph0 vss 1\n*" $idle] 1
expect_equal "end kept" [string match "*\n* branches: end\n\n.ends beam_idle\n" $idle] 1
expect_equal "source named" [regexp -line {^\* branches: begin \(written by tcl/gen_idle.tcl from build/extracted/beam_slice_merged.spice; do not edit\)$} $idle] 1
expect_equal "second run gives the same text" [idle::splice $idle $text build/extracted/beam_slice_merged.spice] $idle

# broken input
puts "broken input"
expect_error "garbled capacitance" {idle::parse [read_case idle_slice_garbled.spice]}
expect_error "cb without its steering switch" {idle::node [idle::parse [read_case idle_slice_no_steering.spice]] cb}
expect_error "node with no units" {idle::node $parsed na}
expect_error "no slice subcircuit" {idle::parse [string map {beam_slice other} [read_case idle_slice.spice]]}
expect_error "unknown element" {idle::parse [string map {"Cw3 out0" "R3 out0"} [read_case idle_slice.spice]]}
expect_error "idle load without its end mark" {idle::splice [read_case idle_load_no_end.spice] $text source}
expect_equal "missing netlist fails" [idle::main [list [file join $harness_cases no_such.spice] [file join $harness_cases idle_load.spice]]] 1

finish
