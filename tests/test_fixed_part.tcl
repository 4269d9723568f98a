# Fixed part tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl fixed_part.tcl]
source [file join $root tests harness.tcl]

# read the nets and the unit capacitor of a small slice
set text [read_case fixed_slice.spice]
set netlist [fixed::read_netlist $text]
expect_equal "ports in the subcircuit's order" [dict get $netlist ports] {bb s z vss}
expect_equal "inner nets in order of appearance" [dict get $netlist inner] {na bit0 a0 nb}
expect_equal "unit capacitor size" [dict get $netlist unit] {l=3.6u w=3.6u}

# bring every net out and step na and nb alone
set probe [fixed::probe_netlist $text {bb s z vss na bit0 a0 nb}]
expect_equal "probe subcircuit line" [regexp -all -line {^\.subckt beam_slice_probe bb s z vss na bit0 a0 nb$} $probe] 1
expect_equal "probe subcircuit end" [regexp -all -line {^\.ends beam_slice_probe$} $probe] 1
set deck [fixed::deck header.spice probe.spice $netlist]
expect_equal "slice instance holds every other net at 0 V" [regexp -all -line {^xslice 0 0 0 0 na 0 0 nb beam_slice_probe$} $deck] 1
expect_equal "lone unit capacitor" [regexp -all -line {^xunit unit 0 cap_cmim l=3.6u w=3.6u$} $deck] 1
expect_equal "one charge measurement for each step" [regexp -all -line {^\.meas tran charge_(na|nb|unit) integ i\(v(na|nb|unit)\)} $deck] 3

# known charges, printed with nb first
set result [fixed::read_log [read_case fixed_part.log]]
expect_near "na from its charge" [dict get $result na] 30.0 1e-9
expect_near "nb from its charge" [dict get $result nb] 25.0 1e-9
expect_near "unit capacitor from its charge" [dict get $result unit] 20.0 1e-9
expect_near "na in units" [dict get $result na_units] 1.5 1e-12
expect_near "nb in units" [dict get $result nb_units] 1.25 1e-12

# broken netlists
expect_error "netlist without nb" {fixed::read_netlist [read_case fixed_slice_no_nb.spice]}
expect_error "unit capacitors of two sizes" {fixed::read_netlist [read_case fixed_slice_units_differ.spice]}
expect_error "coupling line with a stray field" {fixed::read_netlist [read_case fixed_slice_garbled.spice]}
expect_error "empty netlist" {fixed::read_netlist ""}

# broken logs
expect_error "charge of the wrong sign" {fixed::read_log [read_case fixed_part_sign.log]}
expect_error "window outside the run" {fixed::read_log [read_case fixed_part_window.log]}
expect_error "unit charge missing" {fixed::read_log [read_case fixed_part_no_unit.log]}
expect_error "garbled charge" {fixed::read_log [read_case fixed_part_garbled.log]}
expect_error "empty log" {fixed::read_log ""}

finish
