# Logic and flow reports

package require Tcl 8.6

namespace eval reports {}

# one "name = integer" figure of a simulation log
# The figure must appear exactly once, so that a bench that stopped early or
# ran twice into one log is not read.
proc reports::count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S*)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "reports: $name is printed [llength $values] times, not once"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "reports: $name reads '$value', not a count"
    }
    return [scan $value %d]
}

# last value of a key in a metrics file of the flow
proc reports::metric {text key} {
    set matches [regexp -all -inline "\"$key\"\\s*:\\s*(\[^,\}\\s\]+)" $text]
    if {[llength $matches] == 0} {
        error "reports: $key is missing from the metrics"
    }
    set value [lindex $matches end]
    if {![string is integer -strict $value]} {
        error "reports: $key reads '$value', not a count"
    }
    return $value
}

# detailed-route and antenna violations after routing
proc reports::route_violations {text} {
    set drc [metric $text detailedroute__route__drc_errors]
    set antenna [metric $text detailedroute__antenna__violating__nets]
    return [expr {$drc + $antenna}]
}

# worst setup or hold slack of a path report at one corner
# Every path must carry its slack and the corner asked for, and the report
# must hold both a setup and a hold path, or the worst of the two is unknown.
proc reports::worst_slack {text corner} {
    set paths [regexp -all -inline -indices {Startpoint:} $text]
    if {[llength $paths] == 0} {
        error "reports: the report holds no path"
    }
    lappend paths [list [string length $text] [string length $text]]
    set worst {}
    set types {}
    for {set index 0} {$index < [llength $paths] - 1} {incr index} {
        set first [lindex $paths $index 0]
        set last [expr {[lindex $paths [expr {$index + 1}] 0] - 1}]
        set path [string range $text $first $last]

        # read the corner, type and slack of one path
        if {![regexp {Corner:\s*(\S+)} $path -> path_corner] || $path_corner ne $corner} {
            error "reports: path [expr {$index + 1}] is not timed at the $corner corner"
        }
        if {![regexp {Path Type:\s*(min|max)} $path -> type]} {
            error "reports: path [expr {$index + 1}] has no path type"
        }
        if {![regexp {\n\s*(\S+)\s+slack \((MET|VIOLATED)\)} $path -> slack verdict]
            || ![string is double -strict $slack]} {
            error "reports: path [expr {$index + 1}] has no slack"
        }
        if {($verdict eq "MET") != ($slack >= 0.0)} {
            error "reports: path [expr {$index + 1}] reads $slack and $verdict"
        }

        lappend types $type
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    foreach type {min max} {
        if {$type ni $types} {
            error "reports: the report holds no $type path"
        }
    }
    return $worst
}

proc reports::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
