# Logic and flow report tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl reports.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
proc case {name} {
    global cases
    return [reports::read_file [file join $cases $name]]
}

# bench counts
expect_equal "failures of the logic fault" [reports::count [case logic_fault.log] failures] 72
expect_equal "a count of zero" [reports::count "unknown_outputs = 0\n" unknown_outputs] 0
expect_error "bench stopped before its count" {reports::count [case logic_stopped.log] failures}
expect_error "garbled count" {reports::count [case logic_garbled.log] failures}
expect_error "two runs in one log" {reports::count [case logic_twice.log] failures}
expect_error "count of another name" {reports::count [case logic_fault.log] unknown_outputs}

# route violations
expect_equal "clean route" [reports::route_violations [case route_clean.json]] 0
expect_equal "route and antenna violations after repair" [reports::route_violations [case route_dirty.json]] 5
expect_error "antenna count missing" {reports::route_violations [case route_no_antenna.json]}
expect_error "garbled route count" {reports::route_violations [case route_garbled.json]}
expect_error "missing metrics file" {reports::read_file [file join $cases no_such_route.json]}

# worst slack, with the worse path first and last
set report [case paths_slow.rpt]
set split [string first "Startpoint:" $report 1]
set swapped "[string range $report $split end][string range $report 0 [expr {$split - 1}]]"
expect_near "worst slack is the hold path" [reports::worst_slack $report slow] 0.5497 1e-9
expect_near "worst slack with the paths swapped" [reports::worst_slack $swapped slow] 0.5497 1e-9
expect_near "a hold miss reads negative" [reports::worst_slack [case paths_violated.rpt] slow] -0.0123 1e-9
expect_error "report without a hold path" {reports::worst_slack [case paths_setup_only.rpt] slow}
expect_error "report of another corner" {reports::worst_slack $report fast}
expect_error "report without paths" {reports::worst_slack "No paths found.\n" slow}
set cut [string map {"slack (MET)" ""} $report]
expect_error "path without its slack" {reports::worst_slack $cut slow}
set flipped [string map {"0.5497   slack (MET)" "-0.5497   slack (MET)"} $report]
expect_error "slack sign against its verdict" {reports::worst_slack $flipped slow}

finish
