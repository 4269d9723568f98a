# Idle load from the extracted slice

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] merge_fingers.tcl]

namespace eval idle {
    variable elements 3
    variable buses {out0 out1 out2 out3}
    variable begin_mark "* branches: begin"
    variable end_mark "* branches: end"
}

# add to a sum kept per net
proc idle::add {sums net amount} {
    if {[dict exists $sums $net]} {
        set amount [expr {[dict get $sums $net] + $amount}]
    }
    dict set sums $net $amount
    return $sums
}

# read the capacitors and switches of the slice subcircuit
proc idle::parse {text} {
    set inside 0
    set found 0
    set capacitors {}
    set units [dict create]
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string match {\**} [lindex $fields 0]]} {
            continue
        }
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq "beam_slice"}]
            incr found $inside
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match +* $head]} {
            error "gen_idle: line $number continues a line, which is not expected"
        }

        # read wiring capacitance
        if {[string match c* $head]} {
            if {[llength $fields] != 4} {
                error "gen_idle: line $number is not a two-terminal capacitor: $line"
            }
            lassign $fields name first second text
            lappend capacitors [list $first $second [fingers::value $text]]
            continue
        }
        if {![string match x* $head]} {
            error "gen_idle: line $number is not understood: $line"
        }

        # read capacitor units and switches
        set params [dict create]
        set index [lsearch -glob $fields *=*]
        if {$index < 0} {
            error "gen_idle: line $number has no parameters: $line"
        }
        set model [lindex $fields [expr {$index - 1}]]
        set nets [lrange $fields 1 [expr {$index - 2}]]
        foreach field [lrange $fields $index end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key text]} {
                error "gen_idle: line $number has the field '$field'"
            }
            dict set params [string tolower $key] $text
        }
        if {$model eq "cap_cmim"} {
            if {[llength $nets] != 2 || ![dict exists $params w] || ![dict exists $params l]} {
                error "gen_idle: line $number is not a capacitor unit: $line"
            }
            set width [fingers::value [dict get $params w]]
            set length [fingers::value [dict get $params l]]
            set units [add $units "[lindex $nets 0] area" [expr {$width * $length}]]
            set units [add $units "[lindex $nets 0] edge" [expr {2.0 * ($width + $length)}]]
            continue
        }
        if {[llength $nets] != 4} {
            error "gen_idle: line $number is not a four-terminal device: $line"
        }
        foreach key {w l ng ad as pd ps} {
            if {![dict exists $params $key]} {
                error "gen_idle: line $number has no $key: $line"
            }
            dict set params $key [fingers::value [dict get $params $key]]
        }
        lassign $nets drain gate source bulk
        lappend devices [dict merge $params [dict create name [lindex $fields 0] model $model \
            drain $drain gate $gate source $source bulk $bulk]]
    }
    if {$found != 1} {
        error "gen_idle: expected one beam_slice subcircuit, found $found"
    }
    return [dict create capacitors $capacitors units $units devices $devices]
}

# the one switch with this gate and one end on this net
# Its junction on the net comes first, so a device drawn the other way round
# gives the same answer.
proc idle::switch {devices gate net} {
    set matches {}
    foreach device $devices {
        if {[dict get $device gate] ne $gate} {
            continue
        }
        if {[dict get $device drain] eq $net} {
            lappend matches [dict create other [dict get $device source] \
                area [dict get $device ad] edge [dict get $device pd] \
                other_area [dict get $device as] other_edge [dict get $device ps] \
                w [dict get $device w] l [dict get $device l] ng [dict get $device ng] model [dict get $device model]]
        } elseif {[dict get $device source] eq $net} {
            lappend matches [dict create other [dict get $device drain] \
                area [dict get $device as] edge [dict get $device ps] \
                other_area [dict get $device ad] other_edge [dict get $device pd] \
                w [dict get $device w] l [dict get $device l] ng [dict get $device ng] model [dict get $device model]]
        }
    }
    if {[llength $matches] != 1} {
        error "gen_idle: expected one switch with gate $gate on $net, found [llength $matches]"
    }
    return [lindex $matches 0]
}

# switches with this gate and one end among these nets, summed into one
# The junctions on the nets are summed, the other ends' too.
proc idle::merged {devices gate nets} {
    set total [dict create w 0.0 ng 0 area 0.0 edge 0.0 other_area 0.0 other_edge 0.0]
    set count 0
    foreach net $nets {
        foreach device $devices {
            if {[dict get $device gate] ne $gate || $net ni [list [dict get $device drain] [dict get $device source]]} {
                continue
            }
            set one [switch [list $device] $gate $net]
            if {$count > 0 && ([dict get $one l] != [dict get $total l] || [dict get $one model] ne [dict get $total model])} {
                error "gen_idle: the $gate switches on $nets differ in length or model"
            }
            dict set total l [dict get $one l]
            dict set total model [dict get $one model]
            foreach key {w ng area edge other_area other_edge} {
                dict set total $key [expr {[dict get $total $key] + [dict get $one $key]}]
            }
            incr count
        }
    }
    if {$count == 0} {
        error "gen_idle: no $gate switch on $nets"
    }
    return $total
}

# junctions that the other devices put on a group of nets, as one device
# A switch inside the group counts with both ends.
proc idle::junctions {devices nets skip} {
    set total [dict create w 0.0 ng 0 area 0.0 edge 0.0 l 0.0 model ""]
    foreach device $devices {
        if {[dict get $device gate] in $skip} {
            continue
        }
        foreach end {drain source} key {ad as} edge {pd ps} {
            if {[dict get $device $end] in $nets} {
                dict set total area [expr {[dict get $total area] + [dict get $device $key]}]
                dict set total edge [expr {[dict get $total edge] + [dict get $device $edge]}]
                dict set total w [expr {[dict get $total w] + [dict get $device w]}]
                dict set total ng [expr {[dict get $total ng] + int([dict get $device ng])}]
                dict set total l [dict get $device l]
                dict set total model [dict get $device model]
            }
        }
    }
    dict set total other_area [dict get $total area]
    dict set total other_edge [dict get $total edge]
    return $total
}

# nets joined to a net through closed switches
proc idle::joined {devices net closed} {
    set nets [list $net]
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            if {[dict get $device gate] ni $closed} {
                continue
            }
            foreach {here there} [list drain source source drain] {
                if {[dict get $device $here] in $nets && [dict get $device $there] ni $nets} {
                    lappend nets [dict get $device $there]
                    set grown 1
                }
            }
        }
    }
    return $nets
}

# capacitance of a group of nets to everything outside it
proc idle::outside {parsed nets} {
    set wiring 0.0
    foreach capacitor [dict get $parsed capacitors] {
        lassign $capacitor first second farads
        if {($first in $nets) != ($second in $nets)} {
            set wiring [expr {$wiring + $farads}]
        }
    }
    set area 0.0
    set edge 0.0
    foreach net $nets {
        if {[dict exists $parsed units "$net area"]} {
            set area [expr {$area + [dict get $parsed units "$net area"]}]
            set edge [expr {$edge + [dict get $parsed units "$net edge"]}]
        }
    }
    return [dict create wiring $wiring area $area edge $edge]
}

# one 3/4 capacitor node as extracted, with the bank side that it meets at r
# The bank side is the one of bank code 0, where the complement lines are
# high, so the alpha side is its node alone and the 1-alpha side carries
# every bit.
proc idle::node {parsed net {closed {ab0 ab1 ab2 ab3 ab4}}} {
    set devices [dict get $parsed devices]
    if {![dict exists $parsed units "$net area"]} {
        error "gen_idle: no capacitor units on $net"
    }
    set node [outside $parsed [list $net]]
    foreach {role gate} {r r o o z z} {
        dict set node $role [switch $devices $gate $net]
    }
    if {[dict get $node z other] ne "vss"} {
        error "gen_idle: the empty switch of $net does not lead to vss"
    }

    # quadrant switch beside the output switch
    set shared [dict get $node o other]
    set found {}
    foreach device $devices {
        if {[string match qs* [dict get $device gate]] && $shared in [list [dict get $device drain] [dict get $device source]]} {
            lappend found [switch [list $device] [dict get $device gate] $shared]
        }
    }
    if {[llength $found] != 4} {
        error "gen_idle: expected four quadrant switches on $shared, found [llength $found]"
    }
    dict set node q [lindex $found 0]

    # bank side, emptied at z and sampled at s
    set nets [joined $devices [dict get $node r other] $closed]
    dict set node side [outside $parsed $nets]
    dict set node side nets $nets
    dict set node side s [merged $devices s $nets]
    dict set node side z [merged $devices z $nets]
    dict set node side junctions [junctions $devices $nets {r s z}]
    return $node
}

# one device line, the named end first
proc idle::device_line {name first gate second role multiple} {
    return [format "%s %s %s %s vss %s w=%.4g l=%.4g ng=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g m=%g" \
        $name $first $gate $second [dict get $role model] [dict get $role w] [dict get $role l] \
        [expr {int([dict get $role ng])}] [dict get $role area] [dict get $role other_area] \
        [dict get $role edge] [dict get $role other_edge] $multiple]
}

# rectangle of a given area and perimeter, the short side first
proc idle::rectangle {area edge} {
    set half [expr {$edge / 2.0}]
    set discriminant [expr {$half * $half - 4.0 * $area}]
    if {$area <= 0 || $discriminant < 0} {
        error "gen_idle: no rectangle has an area of $area and a perimeter of $edge"
    }
    set short [expr {($half - sqrt($discriminant)) / 2.0}]
    return [list $short [expr {$half - $short}]]
}

# the sixteen branches, one per bus and phase
# Each branch holds half of the three elements' packets on the alpha side and
# half on the 1-alpha side, which is what a bus receives over the quadrants.
# The units of each capacitor become one strip of their total area and
# perimeter, because the MIM model has an area and a perimeter term, so the
# strip follows the cap corners as the units do.
proc idle::branches {alpha complement} {
    variable elements
    variable buses
    set share [expr {$elements / 2.0}]
    set lines {}
    for {set phase 0} {$phase < 4} {incr phase} {
        set next [expr {($phase + 1) % 4}]
        set steer [expr {($phase + 3) % 4}]
        set sample [expr {($phase + 2) % 4}]
        set bus 0
        foreach line $buses {
            foreach part {a b} node [list $alpha $complement] {
                set tag $phase$bus$part
                set c c$tag
                set n n$tag
                set x x$tag
                set side [dict get $node side]
                lappend lines [strip xc$tag $c [expr {$share * [dict get $node area]}] [expr {$share * [dict get $node edge]}]]
                lappend lines [format "Cwire%s %s vss %.2ff" $tag $c [expr {$share * [dict get $node wiring] * 1e15}]]
                lappend lines [device_line xmr$tag $c gate$steer $n [dict get $node r] $share]
                if {[dict get $side area] > 0} {
                    lappend lines [strip xcn$tag $n [expr {$share * [dict get $side area]}] [expr {$share * [dict get $side edge]}]]
                }
                lappend lines [format "Cwiren%s %s vss %.2ff" $tag $n [expr {$share * [dict get $side wiring] * 1e15}]]
                if {[dict get $side junctions area] > 0} {
                    lappend lines [device_line xmjn$tag $n vss vss [dict get $side junctions] $share]
                }
                lappend lines [device_line xmsn$tag $n gate$sample vss [dict get $side s] $share]
                lappend lines [device_line xmzn$tag $n gate$next vss [dict get $side z] $share]
                lappend lines [device_line xmo$tag $c gate$phase $x [dict get $node o] $share]
                lappend lines [device_line xmq$tag $x hold $line [dict get $node q] $share]
                lappend lines [device_line xmz$tag $c gate$next vss [dict get $node z] $share]
            }
            incr bus
        }
    }
    return [join $lines \n]
}

# capacitor strip of a given area and perimeter
proc idle::strip {name net area edge} {
    lassign [rectangle $area $edge] width length
    return [format "%s %s vss cap_cmim w=%.6fu l=%.6fu" $name $net [expr {$width * 1e6}] [expr {$length * 1e6}]]
}

# replace the generated part of the idle load
proc idle::splice {text generated source} {
    variable begin_mark
    variable end_mark
    set first [string first $begin_mark $text]
    set last [string first $end_mark $text]
    if {$first < 0 || $last < $first} {
        error "gen_idle: the idle load has no '$begin_mark' and '$end_mark' lines"
    }
    set head [string range $text 0 $first-1]
    set tail [string range $text $last end]
    return "$head$begin_mark (written by tcl/gen_idle.tcl from $source; do not edit)\n$generated\n$tail"
}

proc idle::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: gen_idle.tcl EXTRACTED IDLE"
        return 2
    }
    lassign $arguments source target
    foreach path [list $source $target] {
        if {![file readable $path]} {
            puts stderr "gen_idle: cannot read $path"
            return 1
        }
    }
    set channel [open $source r]
    set extracted [read $channel]
    close $channel
    set channel [open $target r]
    set old [read $channel]
    close $channel
    if {[catch {
        set parsed [parse $extracted]
        set alpha [node $parsed ca]
        set complement [node $parsed cb]
        set new [splice $old [branches $alpha $complement] $source]
    } message]} {
        puts stderr $message
        return 1
    }
    set channel [open $target w]
    puts -nonewline $channel $new
    close $channel
    foreach name {alpha complement} node [list $alpha $complement] {
        puts [format "gen_idle: %s node %.2f fF of wiring and %.2f um2 of units, its bank side %.2f fF and %.2f um2 on %d nets" \
            $name [expr {[dict get $node wiring] * 1e15}] [expr {[dict get $node area] * 1e12}] \
            [expr {[dict get $node side wiring] * 1e15}] [expr {[dict get $node side area] * 1e12}] \
            [llength [dict get $node side nets]]]
    }
    puts "gen_idle: written to $target"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [idle::main $::argv]
}
