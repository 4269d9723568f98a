# Element deck tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root tcl element.tcl]

# transient line and options of each time step
puts "time steps"
expect_equal "fine keeps the print step as the cap" [element::tran_line fine 1e-08 5e-10] "tran 5p 1e-08 5e-10"
expect_equal "fine adds no option" [element::step_options fine] {}
expect_equal "coarse caps at 10 ps" [element::tran_line coarse 1e-08 5e-10] "tran 5p 1e-08 5e-10 10e-12"
expect_equal "coarse loosens trtol to 10" [element::step_options coarse] {{.options trtol=10}}
expect_error "unknown step fails" {element::tran_line rough 1e-08 5e-10}
expect_error "empty step fails" {element::step_options ""}

# deck written with the bench's step
puts "deck"
set folder [file join [pwd] build test_element]
file delete -force $folder
file mkdir $folder
set env(SIGNOFF_VDD) 1.2
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set settings [dict create params [dict create f_if 75e6] schedule {{0 0 1 4}} \
    stop 2e-8 start 8e-9 vectors {v(bbip)-v(bbin)}]
proc deck_text {folder name settings} {
    set channel [open [element::deck $folder $name $settings] r]
    set text [read $channel]
    close $channel
    return $text
}
set element::step fine
set text [deck_text $folder fine $settings]
expect_equal "fine deck has the plain transient" [regexp -line {^tran 5p 2e-8 7\.50*1?e-9$} $text] 1
expect_equal "fine deck sets no trtol" [regexp {trtol} $text] 0
set element::step coarse
set text [deck_text $folder coarse $settings]
expect_equal "coarse deck caps the step" [regexp -line {^tran 5p 2e-8 7\.50*1?e-9 10e-12$} $text] 1
expect_equal "coarse deck sets trtol ahead of the control block" [regexp {\.options trtol=10\n(.*\n)*\.control} $text] 1
set element::step odd
expect_error "deck with an unknown step fails" {deck_text $folder odd $settings}
set element::step fine

finish
