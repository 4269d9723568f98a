# Finger merge tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl merge_fingers.tcl]
source [file join $root tests harness.tcl]


# find the merged device between two nets with a given gate
proc device {text gate} {
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 2] eq $gate && [string match *_nmos [lindex $fields 5]]} {
            set result [dict create drain [lindex $fields 1] source [lindex $fields 3]]
            foreach field [lrange $fields 6 end] {
                regexp {^(\w+)=(\S+)$} $field -> key value
                dict set result $key $value
            }
            return $result
        }
    }
    error "no device with gate $gate"
}

# three fingers, one of them turned round, become one device
set merged [fingers::merge [read_case fingers.spice]]
set switch [device $merged g]
expect_near "merged width is the sum of three fingers" [dict get $switch w] 6e-6 1e-12
expect_equal "merged finger count" [dict get $switch ng] 3
expect_equal "merged device keeps its nets" [list [dict get $switch drain] [dict get $switch source]] {a b}
expect_near "drain area sums the sides on net a" [dict get $switch ad] 1.1e-12 1e-18
expect_near "source area sums the sides on net b" [dict get $switch as] 0.5e-12 1e-18
expect_near "drain perimeter sums the sides on net a" [dict get $switch pd] 10e-6 1e-12
expect_near "source perimeter sums the sides on net b" [dict get $switch ps] 5e-6 1e-12
expect_equal "other parameters kept" [dict get $switch pre_layout] 0

# a device with another gate stays alone, capacitors stay as they are
set lone [device $merged vss]
expect_equal "lone device keeps one finger" [dict get $lone ng] 1
expect_near "lone device width with a femto suffix read" [dict get $lone ad] 95e-15 1e-20
expect_equal "capacitor lines kept" [regexp -all -line {^(X4 a vss cap_cmim|Cw0 a b)} $merged] 2
expect_equal "device count after the merge" [llength [regexp -all -inline -line {_nmos} $merged]] 2

# broken input
expect_error "garbled area" {fingers::merge [read_case fingers_garbled.spice]}
expect_error "device without a width" {fingers::merge [read_case fingers_no_width.spice]}

finish
