# Control logic bench and reset test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl reports.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# compile and run one bench in Icarus
proc run_bench {name} {
    global root folder
    set binary [file join $folder $name.vvp]
    puts "logic: compiling benches/$name.sv"
    exec iverilog -g2012 -Wall -I [file join $root rtl] -o $binary \
        [file join $root rtl beam_ctrl.sv] [file join $root benches $name.sv] 2>@1
    puts "logic: running $name"
    set output [exec vvp -n $binary]
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $output
    close $channel
    foreach line [split $output \n] {
        if {[string match "FAIL:*" $line] || [string match "*_tb: *" $line]} {
            puts "logic: $line"
        }
    }
    return $output
}

set failures [reports::count [run_bench logic_tb] failures]
set unknown [reports::count [run_bench reset_tb] unknown_outputs]
puts "failures = $failures"
puts "unknown_outputs = $unknown"
