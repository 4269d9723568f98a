# Test harness

set passed 0
set failed 0

proc report {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass: $name"
    } else {
        incr failed
        puts "FAIL: $name ($detail)"
    }
}

proc expect_near {name value wanted tolerance} {
    set ok [expr {[string is double -strict $value] && abs($value - $wanted) <= $tolerance}]
    report $ok $name "got $value, want $wanted within $tolerance"
}

proc expect_equal {name value wanted} {
    report [expr {$value eq $wanted}] $name "got '$value', want '$wanted'"
}

proc expect_error {name script} {
    set code [catch {uplevel 1 $script} message]
    report [expr {$code == 1}] $name "no error, returned '$message'"
}

# text of a test input in tests/cases
set harness_cases [file join [file dirname [file normalize [info script]]] cases]
proc read_case {name} {
    set channel [open [file join $::harness_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
