# Quadrant step from the function run

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

# windows of one IF period, as benches/function.sp sets f_if and t_code8
set f_if 75e6
set period [expr {1.0 / $f_if}]
set windows [list 5.5e-9 [expr {18.833e-9 + 2e-9}]]

set folder $::env(SIGNOFF_DIR)
set rows [measure::read_table [file join $folder function_i.txt] 2]
set times [measure::column $rows 0]
set values [measure::column $rows 1]
set phases {}
foreach start $windows code {0 8} {
    set bin [measure::dft_bin $times $values $f_if $start [expr {$start + $period}]]
    lappend phases [measure::angle_deg $bin]
    puts [format "function: code %d amplitude %.3f mV phase %.2f deg" $code [expr {1e3 * [measure::magnitude $bin]}] [lindex $phases end]]
}
puts [format "quad_step_deg = %.3f" [measure::quad_step {*}$phases]]

# shape of the element's own phase lines, two LO periods from 6 ns
# The mixer switch conducts from about 0.4 V with rf and bb near 0 V.
set rows [measure::read_table [file join $folder function_phases.txt] 6]
set times [measure::column $rows 0]
set supply [lindex [measure::column $rows 1] end]
set lines {}
foreach index {2 3 4 5} {
    lappend lines [measure::column $rows $index]
}
set figures [measure::phase_figures $times $lines $supply 0.4 6e-9 [expr {1.0 / 2.4e9}]]
dict for {name value} $figures {
    puts [format "phase_%s = %.2f" $name $value]
}
