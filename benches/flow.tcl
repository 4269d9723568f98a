# Stock OpenROAD flow of beam_ctrl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl reports.tcl]

if {[info exists env(FLOW_HOME)]} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
set work [file join $root build flow]
set base [list ihp-sg13g2 beam_ctrl base]

# start from an empty folder, so that no report of an earlier run is read
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# run every stage on two threads
puts "flow: beam_ctrl through the stock flow on ihp-sg13g2, log in build/flow/flow.log"
set command [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root benches flow config.mk] \
    BEAM_ROOT=$root WORK_HOME=$work NUM_CORES=2]
set started [clock seconds]
set pipe [open |[concat $command [list 2>@1]] r]
set channel [open $log w]
while {[gets $pipe line] >= 0} {
    puts $channel $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "flow: $stage"
    }
}
close $channel
if {[catch {close $pipe} message]} {
    puts "flow: the flow stopped, see build/flow/flow.log"
    puts $message
    exit 1
}
puts "flow: done in [expr {[clock seconds] - $started}] s"

# read the flow's own reports
set logs [file join $work logs {*}$base]
set reports [file join $work reports {*}$base]
set violations [reports::route_violations [reports::read_file [file join $logs 5_2_route.json]]]
set slow [reports::worst_slack [reports::read_file [file join $reports 6_paths_slow.rpt]] slow]
set fast [reports::worst_slack [reports::read_file [file join $reports 6_paths_fast.rpt]] fast]
puts "route_violations = $violations"
puts [format "slack_slow_ns = %.4f" $slow]
puts [format "slack_fast_ns = %.4f" $fast]
