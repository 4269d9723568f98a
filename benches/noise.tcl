# Noise figure estimate

# An estimate, referred to the differential I output: .noise of the front end
# held in each phase, plus the kT/C that the slices sample. It leaves out the
# harmonic folding of source and switch noise, the kT/C of the output and
# empty transfers, the charge sharing of the buses, flicker noise and clock
# jitter.

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl element.tcl]
source [file join $element::root tcl model.tcl]
source [file join $element::root tcl noise.tcl]

# coarse time step, which moves no row by more than a tenth of its margin
# (Design failures, Looser time step for the CPU budget)
set element::step coarse

set folder [element::setting DIR]
set corner [element::setting CORNER]
set header [element::setting HEADER]
set netlist [element::setting NETLIST]
set temperature [expr {[element::setting TEMP] + 273.15}]
set f_lo $element::f_lo

# IF at the top of the band, where the gain run needs half the window of f_LO/64
set f_if [expr {$f_lo / 32.0}]
set trim 4

# map of phase code 0
puts "noise: $corner, control logic for the map of phase code 0"
set control [element::build_ctrl $folder]
lassign [dict get [element::ctrl $control ""] map 0] bank quad
puts "noise: bank code $bank, quadrant $quad, trim code $trim"

# front end held in each phase
set phases {}
for {set path 0} {$path < 4} {incr path} {
    set log [model::ngspice $folder held$path [noise::held_deck $header $netlist $path $bank $trim $quad $f_if]]
    set values [noise::read_log $log {device_density held_gain}]
    set density [dict get $values device_density]
    set gain [dict get $values held_gain]
    puts [format "noise: phase %d  device %.3f nV/sqrt(Hz)  held gain %.4f" \
        $path [expr {sqrt($density) * 1e9}] $gain]
    lappend phases [list $density $gain]
}

# capacitance sampled by one slice
set log [model::ngspice $folder sampled [noise::slice_deck $header $netlist $bank $trim $quad $f_if]]
set values [noise::read_log $log c_sampled]
set c_sampled [dict get $values c_sampled]

# conversion gain on transistors
# One IF period after the 5 ns start, at the same code and trim as the
# function and compress benches. The rig's RF source amplitude is its EMF.
set start 5e-9
set period [expr {1.0 / $f_if}]
set amplitude 0.02
set deck [element::deck $folder gain [dict create \
    params [dict create f_if $f_if rf_amp $amplitude] \
    schedule [list [list 0 $bank $quad $trim]] \
    stop [expr {$start + $period}] start $start \
    vectors {v(bbip)-v(bbin) v(xdut.bb0) v(xdut.bb2)}]]
puts [format "noise: gain run of %.1f ns" [expr {($start + $period) * 1e9}]]
element::run $folder [list $deck]
set rows [element::table $folder gain 4]
set times [measure::column $rows 0]
set gains {}
foreach index {1 2 3} {
    lappend gains [noise::gain $times [measure::column $rows $index] $f_if $start [expr {$start + $period}] $amplitude]
}
puts [format "noise: gain to the I output %.4f, to bb0 %.4f, to bb2 %.4f" {*}$gains]

# figures
set figures [noise::estimate $phases $c_sampled $temperature $f_lo {*}$gains]
puts [format "noise: front-end factor %.3f, kT/C factor %.3f" \
    [dict get $figures front_factor] [dict get $figures ktc_factor]]
foreach {name digits} {nf_front_db 3 ktc_share 3 g_c_db 3 g_bb_db 3 c_sampled_ff 1 output_noise_nv_rthz 4 nf_db 3} {
    puts [format "%s = %.${digits}f" $name [dict get $figures $name]]
}
