# Start-up bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]

set script [file join $root benches startup_post.tcl]
set folder [file join [pwd] build test_startup]
set vdd 1.2
set period [expr {1.0 / 2.4e9}]

# level of one 25% phase line with 10 ps edges
# Phase k rises a quarter period after phase k-1, from 3.5 ns on.
proc phase_level {time phase delay} {
    global vdd period
    set since [expr {$time - 3.5e-9 - $phase * $period / 4.0 - $delay}]
    if {$since < 0} {
        return 0.0
    }
    set into [expr {fmod($since, $period)}]
    set width [expr {0.24 * $period}]
    if {$into < 10e-12} {
        return [expr {$vdd * $into / 10e-12}]
    } elseif {$into < $width} {
        return $vdd
    } elseif {$into < $width + 10e-12} {
        return [expr {$vdd * (1.0 - ($into - $width) / 10e-12)}]
    }
    return 0.0
}

# tables of one bench run, the early and late releases to 7 ns as in the deck
# shifts: ph0 of the early and late releases against the nominal one.
# skews: ph0 of the other clock path against the element's, per release.
proc write_tables {shifts skews} {
    global folder
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder startup_phases.txt] w]
    for {set step 0} {$step <= 1600} {incr step} {
        set time [expr {$step * 5e-12}]
        set line [list $time]
        foreach phase {0 1 2 3} {
            lappend line [phase_level $time $phase 0.0]
        }
        lappend line [phase_level $time 0 [dict get $skews nominal]]
        puts $channel [join $line " "]
    }
    close $channel
    foreach name {early late} {
        set shift [dict get $shifts $name]
        set channel [open [file join $folder startup_$name.txt] w]
        for {set step 0} {$step <= 1400} {incr step} {
            set time [expr {$step * 5e-12}]
            puts $channel [list $time [phase_level $time 0 $shift] \
                [phase_level $time 0 [expr {$shift + [dict get $skews $name]}]]]
        }
        close $channel
    }
}

# run the post script on the folder
# Returns the exit code and the printed figures.
proc run_post {} {
    global script folder vdd
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    set code 0
    if {[catch {exec tclsh $script 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        return missing
    }
    return [dict get $figures $name]
}

set still [dict create early 0.0 late 0.0]

# known skew
puts "array skew of a known shift"
write_tables $still [dict create nominal 30e-12 early 0.0 late 0.0]
lassign [run_post] code figures
expect_equal "30 ps late passes" $code 0
expect_near "array skew 30 ps" [figure $figures array_skew_ps] 30.0 0.2
expect_near "ordered from the first ph0 at half supply" [figure $figures phases_ns] 3.505 0.001
expect_near "no window shift" [figure $figures window_shift_ps] 0.0 0.2

# largest skew in either order, with its sign
puts "largest skew of three releases"
write_tables $still [dict create nominal 10e-12 early -40e-12 late 25e-12]
lassign [run_post] code figures
expect_near "early release 40 ps ahead" [figure $figures array_skew_ps] -40.0 0.2
write_tables $still [dict create nominal -25e-12 early 10e-12 late 40e-12]
lassign [run_post] code figures
expect_near "late release 40 ps behind" [figure $figures array_skew_ps] 40.0 0.2
write_tables [dict create early -20e-12 late 5e-12] [dict create nominal 0.0 early 0.0 late 0.0]
lassign [run_post] code figures
expect_near "window shift of the early release" [figure $figures window_shift_ps] 20.0 0.2
write_tables [dict create early 5e-12 late -20e-12] [dict create nominal 0.0 early 0.0 late 0.0]
lassign [run_post] code figures
expect_near "window shift of the late release" [figure $figures window_shift_ps] 20.0 0.2

# rings on different LO edges
puts "another LO edge"
write_tables $still [dict create nominal 0.0 early 0.0 late [expr {$period / 2.0}]]
lassign [run_post] code figures output
expect_equal "second divider one LO period late fails" $code 1
expect_near "skew of one LO period" [expr {abs([figure $figures array_skew_ps])}] 208.3 0.3
expect_equal "failure named" [regexp {different LO edges} $output] 1
write_tables $still [dict create nominal [expr {-$period / 2.0}] early 0.0 late 0.0]
lassign [run_post] code figures
expect_equal "second divider one LO period early fails" $code 1
write_tables [dict create early 0.0 late [expr {$period / 2.0}]] [dict create nominal 0.0 early 0.0 late 0.0]
lassign [run_post] code figures output
expect_equal "late release on another edge fails" $code 1
expect_equal "release failure named" [regexp {allowed span} $output] 1

# missing and garbled tables
puts "broken tables"
write_tables $still [dict create nominal 0.0 early 0.0 late 0.0]
file delete [file join $folder startup_late.txt]
lassign [run_post] code figures
expect_equal "missing late table fails" [expr {$code != 0}] 1
expect_equal "no skew without the late table" [figure $figures array_skew_ps] missing
write_tables $still [dict create nominal 0.0 early 0.0 late 0.0]
file copy -force [file join $harness_cases startup_phases_garbled.txt] [file join $folder startup_phases.txt]
lassign [run_post] code figures
expect_equal "garbled phase table fails" [expr {$code != 0}] 1
expect_equal "no start from a garbled table" [figure $figures phases_ns] missing
write_tables $still [dict create nominal 0.0 early 0.0 late 0.0]
set channel [open [file join $folder startup_early.txt] w]
puts $channel "0 0.0\n1e-9 1.2\n2e-9 0.0"
close $channel
lassign [run_post] code figures
expect_equal "early table without the array column fails" [expr {$code != 0}] 1

finish
