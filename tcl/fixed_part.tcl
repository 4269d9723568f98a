# Fixed part of each side

package require Tcl 8.6

namespace eval fixed {
    variable step 0.01
    variable nodes {na nb}
    variable start {na 1e-9 nb 3e-9 unit 5e-9}
    variable window 1.5e-9
}

# ports, every net and the unit capacitor of the slice
proc fixed::read_netlist {text} {
    variable nodes
    set inside 0
    set ports {}
    set nets {}
    set unit ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string match {\**} [lindex $fields 0]]} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {[lindex $fields 1] ne "beam_slice" || $inside || $ports ne ""} {
                error "fixed_part: unexpected subcircuit line '$line'"
            }
            set inside 1
            set ports [lrange $fields 2 end]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            error "fixed_part: line outside the subcircuit: '$line'"
        }

        # each element's nets
        if {[regexp -nocase {^x} $first] && [llength $fields] >= 6 && [string match -nocase *_nmos [lindex $fields 5]]} {
            set terminals [lrange $fields 1 4]
        } elseif {[regexp -nocase {^x} $first] && [string equal -nocase [lindex $fields 3] cap_cmim]} {
            set terminals [lrange $fields 1 2]
            set size [lsort [lrange $fields 4 end]]
            if {![regexp {^l=\S+ w=\S+$} [join $size]]} {
                error "fixed_part: capacitor without its size: '$line'"
            }
            if {$unit eq ""} {
                set unit $size
            } elseif {$size ne $unit} {
                error "fixed_part: unit capacitors differ: '$unit' and '$size'"
            }
        } elseif {[regexp -nocase {^c} $first] && [llength $fields] == 4 && [string is double -strict [value [lindex $fields 3]]]} {
            set terminals [lrange $fields 1 2]
        } else {
            error "fixed_part: cannot read '$line'"
        }
        foreach net $terminals {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {$ports eq ""} {
        error "fixed_part: no .subckt beam_slice line"
    }
    if {$inside} {
        error "fixed_part: the subcircuit has no .ends"
    }
    foreach net $nodes {
        if {$net ni $nets || $net in $ports} {
            error "fixed_part: $net is not an inner net of the slice"
        }
    }
    if {$unit eq ""} {
        error "fixed_part: no unit capacitor"
    }
    set inner {}
    foreach net $nets {
        if {$net ni $ports && $net ne "0"} {
            lappend inner $net
        }
    }
    return [dict create ports $ports inner $inner unit $unit]
}

# value of a SPICE number with its scale suffix
proc fixed::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# copy of the slice with every net brought out
proc fixed::probe_netlist {text nets} {
    set count [regsub -nocase -line {^\.subckt\s+beam_slice\s.*$} $text ".subckt beam_slice_probe [join $nets]" text]
    if {$count != 1} {
        error "fixed_part: no .subckt beam_slice line"
    }
    regsub -nocase -all -line {^\.ends\s+beam_slice\s*$} $text ".ends beam_slice_probe" text
    return $text
}

# one small step on na, nb and a lone unit capacitor in turn, everything else at 0 V
proc fixed::deck {header probe netlist} {
    variable nodes
    variable step
    variable start
    variable window
    set nets [concat [dict get $netlist ports] [dict get $netlist inner]]
    set connections {}
    foreach net $nets {
        lappend connections [expr {$net in $nodes ? $net : 0}]
    }
    set lines [list "* Fixed part of the alpha and 1-alpha nodes" \
        ".include [file normalize $header]" \
        ".include [file normalize $probe]" \
        "" \
        "* steps one after the other"]
    dict for {node time} $start {
        lappend lines [format "v%s %s 0 pwl 0 0 %.4g 0 %.4g %g" $node $node $time [expr {$time + 20e-12}] $step]
    }
    lappend lines "" "* slice and one unit capacitor" \
        "xslice [join $connections] beam_slice_probe" \
        "xunit unit 0 cap_cmim [join [dict get $netlist unit]]" \
        "" \
        ".tran 1p [format %.4g [expr {[dict get $start unit] + $window + 0.1e-9}]]"
    dict for {node time} $start {
        lappend lines [format ".meas tran charge_%s integ i(v%s) from=%.4g to=%.4g" \
            $node $node [expr {$time - 0.5e-9}] [expr {$time + $window}]]
    }
    lappend lines ".end"
    return [join $lines \n]
}

# capacitance of each node in fF and in units, from the log of the deck
proc fixed::read_log {log} {
    variable step
    set charges [dict create]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(charge_\w+)\s*=} $line -> name]} {
            set name [string tolower $name]
            if {![regexp -nocase {^\s*charge_\w+\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$} $line -> text from to]
                    || [value $from] eq "" || [value $to] eq ""} {
                error "fixed_part: cannot read '[string trim $line]'"
            }
            if {[dict exists $charges $name]} {
                error "fixed_part: $name is printed twice"
            }
            dict set charges $name $text
        }
    }
    set result [dict create]
    foreach node {na nb unit} {
        if {![dict exists $charges charge_$node]} {
            error "fixed_part: charge_$node is missing from the log"
        }
        set charge [value [dict get $charges charge_$node]]
        if {$charge eq ""} {
            error "fixed_part: charge_$node holds '[dict get $charges charge_$node]'"
        }

        # The source's current flows into its positive terminal, so a node
        # that takes charge reads negative.
        set capacitance [expr {-$charge / $step * 1e15}]
        if {$capacitance <= 0.0} {
            error "fixed_part: $node takes no charge from its step ($charge C)"
        }
        dict set result $node $capacitance
    }
    foreach node {na nb} {
        dict set result ${node}_units [expr {[dict get $result $node] / [dict get $result unit]}]
    }
    return $result
}

# kit header at tt and the models that ngspice loads first
# ngspice reads .spiceinit from the folder that it starts in, and the kit's
# MOS models are compiled ones that must be loaded there.
proc fixed::write_setup {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "fixed_part: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set channel [open [file join $folder header.spice] w]
    puts $channel "* tt"
    puts $channel ".lib [file join $kit models cornerMOSlv.lib] mos_tt"
    puts $channel ".lib [file join $kit models cornerCAP.lib] cap_typ"
    puts $channel ".option method=gear"
    puts $channel ".temp 27"
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach model {psp103 psp103_nqs} {
        puts $channel "osdi [file join $kit osdi $model.osdi]"
    }
    close $channel
}

proc fixed::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: fixed_part.tcl MERGED_NETLIST FOLDER"
        return 2
    }
    lassign $arguments source folder
    set folder [file normalize $folder]
    if {[catch {
        set channel [open $source r]
        set text [read $channel]
        close $channel
        set netlist [read_netlist $text]
        puts "fixed_part: [llength [dict get $netlist inner]] inner nets, unit [dict get $netlist unit]"

        # write the run folder
        file mkdir $folder
        write_setup $folder
        set channel [open [file join $folder probe.spice] w]
        puts $channel [probe_netlist $text [concat [dict get $netlist ports] [dict get $netlist inner]]]
        close $channel
        set channel [open [file join $folder fixed.sp] w]
        puts $channel [deck [file join $folder header.spice] [file join $folder probe.spice] $netlist]
        close $channel

        # run ngspice and read the charges
        puts "fixed_part: ngspice on $folder/fixed.sp"
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b fixed.sp 2>@1} log]
        cd $here
        set channel [open [file join $folder fixed.log] w]
        puts -nonewline $channel $log
        close $channel
        if {$status != 0 || [regexp -line {^\s*(Error|ERROR|Fatal).*$} $log]} {
            error "fixed_part: ngspice failed, see $folder/fixed.log"
        }
        set result [read_log $log]
    } message]} {
        puts stderr $message
        return 1
    }
    puts [format "unit capacitor: %.2f fF" [dict get $result unit]]
    foreach node {na nb} {
        puts [format "%s: %.2f fF, %.3f units" $node [dict get $result $node] [dict get $result ${node}_units]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [fixed::main $::argv]
}
