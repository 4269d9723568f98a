# Duty, quadrature, settling and edges of the divider outputs

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

set vdd $::env(SIGNOFF_VDD)

# refuse a run whose operating point fell back to a transient start
# A failed operating point can leave the ring latches metastable, and ngspice
# continues without it.
set log_path [file join $::env(SIGNOFF_DIR) run.log]
if {![file readable $log_path]} {
    error "divider: no simulator log at $log_path"
}
set channel [open $log_path r]
set log [read $channel]
close $channel
foreach pattern {{Transient op started} {stepping failed} {could not be simulated}} {
    if {[string first $pattern $log] >= 0} {
        error "divider: the operating point did not converge ('$pattern' in the log)"
    }
}
puts "divider: operating point converged at the full supply"
set rows [measure::read_table [file join $::env(SIGNOFF_DIR) divider_out.txt] 6]
set times [measure::column $rows 0]
set columns {}
foreach index {1 2 3 4 5} {
    lappend columns [measure::column $rows $index]
}
lassign $columns i ib q qb lorst

# find the release
lassign [measure::crossings $times $lorst [expr {$vdd / 2.0}]] - lorst_falls
if {[llength $lorst_falls] != 1} {
    error "divider: lorst falls [llength $lorst_falls] times"
}
set release [lindex $lorst_falls 0]
puts [format "divider: lorst released at %.3f ns" [expr {$release * 1e9}]]

# take every edge of i and q after the release
proc after_time {edges start} {
    set kept {}
    foreach edge $edges {
        if {$edge > $start} {
            lappend kept $edge
        }
    }
    return $kept
}
proc first_after {edges start} {
    foreach edge $edges {
        if {$edge > $start} {
            return $edge
        }
    }
    return {}
}
lassign [measure::crossings $times $i [expr {$vdd / 2.0}]] i_rises i_falls
lassign [measure::crossings $times $q [expr {$vdd / 2.0}]] q_rises q_falls
set i_rises [after_time $i_rises $release]
set i_falls [after_time $i_falls $release]
set q_rises [after_time $q_rises $release]
set q_falls [after_time $q_falls $release]

# judge each output period from an i rising edge
set periods {}
for {set index 0} {$index < [llength $i_rises] - 2} {incr index} {
    set start [lindex $i_rises $index]
    set stop [lindex $i_rises [expr {$index + 1}]]
    set period [expr {$stop - $start}]
    set i_fall [first_after $i_falls $start]
    set q_rise [first_after $q_rises $start]
    if {$i_fall eq "" || $q_rise eq ""} {
        break
    }
    set q_fall [first_after $q_falls $q_rise]
    set q_next [first_after $q_rises $q_rise]
    if {$q_fall eq "" || $q_next eq ""} {
        break
    }
    set duty_i [expr {100.0 * ($i_fall - $start) / $period}]
    set duty_q [expr {100.0 * ($q_fall - $q_rise) / ($q_next - $q_rise)}]
    set iq [expr {360.0 * ($q_rise - $start) / $period}]
    set good [expr {abs($duty_i - 50.0) <= 1.0 && abs($duty_q - 50.0) <= 1.0 && abs($iq - 90.0) <= 1.0 && $i_fall < $stop}]
    lappend periods [list $start $duty_i $duty_q $iq $good]
    puts [format "divider: period from %.3f ns, i %.2f%%, q %.2f%%, i to q %.2f deg%s" [expr {($start - $release) * 1e9}] $duty_i $duty_q $iq [expr {$good ? "" : ", out of limits"}]]
}
if {[llength $periods] < 4} {
    error "divider: only [llength $periods] whole periods after the release"
}

# settle from the release to the first of the periods that stay within limits
set settled {}
for {set index [expr {[llength $periods] - 1}]} {$index >= 0} {incr index -1} {
    if {![lindex $periods $index 4]} {
        break
    }
    set settled [lindex $periods $index 0]
}
if {$settled eq "" || [llength $periods] - 1 - $index < 4} {
    error "divider: duty and quadrature do not stay within limits for the last four periods"
}

# average the last four periods
set sums {0.0 0.0 0.0}
foreach period [lrange $periods end-3 end] {
    lassign $period - duty_i duty_q iq
    set sums [list [expr {[lindex $sums 0] + $duty_i}] [expr {[lindex $sums 1] + $duty_q}] [expr {[lindex $sums 2] + $iq}]]
}

# measure 20 to 80% edges over the last four periods
set window [lindex $periods end-3 0]
set edges {}
foreach name {i q} values [list $i $q] {
    lassign [measure::crossings $times $values [expr {0.2 * $vdd}]] low_rises low_falls
    lassign [measure::crossings $times $values [expr {0.8 * $vdd}]] high_rises high_falls
    set rise_times {}
    foreach low [after_time $low_rises $window] {
        set high [first_after $high_rises $low]
        if {$high ne ""} {
            lappend rise_times [expr {$high - $low}]
        }
    }
    set fall_times {}
    foreach high [after_time $high_falls $window] {
        set low [first_after $low_falls $high]
        if {$low ne ""} {
            lappend fall_times [expr {$low - $high}]
        }
    }
    if {[llength $rise_times] == 0 || [llength $fall_times] == 0} {
        error "divider: no whole edge of $name after the window start"
    }
    set rise [expr {[tcl::mathfunc::max {*}$rise_times] * 1e12}]
    set fall [expr {[tcl::mathfunc::max {*}$fall_times] * 1e12}]
    puts [format "divider: %s rises in %.1f ps and falls in %.1f ps" $name $rise $fall]
    lappend edges $rise $fall
}

puts [format "duty_i_pct = %.3f" [expr {[lindex $sums 0] / 4.0}]]
puts [format "duty_q_pct = %.3f" [expr {[lindex $sums 1] / 4.0}]]
puts [format "iq_deg = %.3f" [expr {[lindex $sums 2] / 4.0}]]
puts [format "settle_ns = %.3f" [expr {($settled - $release) * 1e9}]]
puts [format "edge_ps = %.2f" [tcl::mathfunc::max {*}$edges]]
