# Beam slice layout

# unit capacitor and array cell
set unit 3.6
set pitch_x 11.9
set pitch_y 5.2
set channel_pitch 1.5

# switches in row order: name, width, fingers, gate, outer net, inner net, side
# Side b is the mirror of side a, so its terminals are taken from the other end.
set switches {
    xmqa0      24   6  qs1  out0   xa    a
    xmqa1      24   6  qs2  out1   xa    a
    xmqa2      24   6  qs3  out2   xa    a
    xmqa3      24   6  qs0  out3   xa    a
    xmoa       30   6  o    ca     xa    a
    xmzca      12   4  z    ca     vss   a
    xmra       15.6 4  r    ca     na    a
    xmba0      0.6  2  a0   bit0   na    a
    xmza       0.6  2  z    vss    na    a
    xmba1      1.2  2  a1   bit1   na    a
    xmsa       1.1  2  s    bb     na    a
    xmba2      2.4  2  a2   bit2   na    a
    xmba3      4.8  2  a3   bit3   na    a
    xmba4      9.6  2  a4   bit4   na    a
    xmsbit4    12.8 4  s    bb     bit4  c
    xmzbit4    6.4  2  z    vss    bit4  c
    xmsbit3    6.4  2  s    bb     bit3  c
    xmzbit3    3.2  2  z    vss    bit3  c
    xmsbit2    3.2  2  s    bb     bit2  c
    xmzbit2    1.6  2  z    vss    bit2  c
    xmsbit1    1.6  2  s    bb     bit1  c
    xmzbit1    0.8  2  z    vss    bit1  c
    xmsbit0    0.8  2  s    bb     bit0  c
    xmzbit0    0.4  2  z    vss    bit0  c
    xmtrimoff2 1    2  tb2  trim2  vss   c
    xmtrim2    48   12 t2   trim2  nt    c
    xmtrimoff1 1    2  tb1  trim1  vss   c
    xmtrim1    24   6  t1   trim1  nt    c
    xmst       48   12 s    bb     nt    c
    xmzt       24   6  z    vss    nt    c
    xmtrim0    12   4  t0   trim0  nt    c
    xmtrimoff0 1    2  tb0  trim0  vss   c
    xmbb4      9.6  2  ab4  bit4   nb    b
    xmbb3      4.8  2  ab3  bit3   nb    b
    xmbb2      2.4  2  ab2  bit2   nb    b
    xmsb       1.1  2  s    bb     nb    b
    xmbb1      1.2  2  ab1  bit1   nb    b
    xmzb       0.6  2  z    vss    nb    b
    xmbb0      0.6  2  ab0  bit0   nb    b
    xmrb       15.6 4  r    cb     nb    b
    xmzcb      12   4  z    cb     vss   b
    xmob       30   6  o    cb     xb    b
    xmqb3      24   6  qs3  out3   xb    b
    xmqb2      24   6  qs2  out2   xb    b
    xmqb1      24   6  qs1  out1   xb    b
    xmqb0      24   6  qs0  out0   xb    b
}

# unit map, top row first, inside a ring of dummies
# Every net is symmetric about the centre cell, and ca and cb are mirror images.
# The spare cells, on the middle row and above and below the centre, are dummies too.
set units {
    cb    cb    cb    trim2 trim1 dummy trim1 trim2 ca    ca    ca
    cb    cb    cb    trim2 bit4  trim1 bit4  trim2 ca    ca    ca
    cb    cb    cb    trim2 bit4  trim1 bit4  trim2 ca    ca    ca
    cb    cb    trim2 bit3  bit4  bit2  bit4  bit3  trim2 ca    ca
    cb    cb    trim0 bit3  bit4  bit2  bit4  bit3  trim0 ca    ca
    dummy dummy dummy dummy bit1  bit0  bit1  dummy dummy dummy dummy
    ca    ca    trim0 bit3  bit4  bit2  bit4  bit3  trim0 cb    cb
    ca    ca    trim2 bit3  bit4  bit2  bit4  bit3  trim2 cb    cb
    ca    ca    ca    trim2 bit4  trim1 bit4  trim2 cb    cb    cb
    ca    ca    ca    trim2 bit4  trim1 bit4  trim2 cb    cb    cb
    ca    ca    ca    trim2 trim1 dummy trim1 trim2 cb    cb    cb
}
set columns 11
set rows 11

# bus tracks above the switches, lowest first
# Each side's own nets share a track, because their spans never overlap.
# The capacitor nets are spread further and alternate bank and trim, to
# keep the coupling between bank bits down, and the channel beside each
# column keeps the same order. na and nb stay on their bars.
set tracks {
    bb s r z o {xa xb} qs0 qs1 qs2 qs3 out0 out1 out2 out3
}
set array_tracks {ca bit0 trim0 bit1 trim1 bit2 trim2 bit3 nt bit4 cb}
set track_base 7.0
set track_pitch 0.6
set array_pitch 1.5
set wire 0.3
set thin 0.2
set switch_gap 1.4
set bar_gap 0.6

# na and nb bars, narrow and 0.4 um below the contact columns, which cuts
# their coupling to the bit and ca columns above
set bar_nets {na nb}
set node_bar {-0.68 -0.48}

set ports {bb s r o z a4 a3 a2 a1 a0 ab4 ab3 ab2 ab1 ab0 t2 t1 t0 tb2 tb1 tb0
    qs3 qs2 qs1 qs0 out0 out1 out2 out3 vdd vss}
set labels {na nb nt ca cb xa xb bit0 bit1 bit2 bit3 bit4 trim0 trim1 trim2}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width ""}} {
    if {$width eq ""} {
        set width $::wire
    }
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# finger pitch of the nmos generator
# Fingers under 0.3 um get a wider diffusion around their contacts, which
# spreads the gates apart.
proc pitch {finger} {
    return [expr {$finger < 0.3 ? 0.57 : 0.51}]
}

proc place {cell x y} {
    select cell $cell
    move to [grid $x]um [grid $y]um
    select clear
}

# note where a net reaches its track
proc reach {net x {layer m2}} {
    dict lappend ::reaches $net $x
    if {$layer eq "m2"} {
        dict lappend ::stubs $net $x
    }
}

proc track_y {net} {
    set index 0
    foreach entry $::tracks {
        if {$net in $entry} {
            return [expr {$::track_base + $index * $::track_pitch}]
        }
        incr index
    }
    set index [lsearch $::array_tracks $net]
    if {$index >= 0} {
        return [expr {$::track_base + [llength $::tracks] * $::track_pitch + 0.6 + $index * $::array_pitch}]
    }
    error "no track for $net"
}

# start the cell afresh in the build folder
# Magic would otherwise load the previous drawing and paint over it.
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
load beam_slice
snap internal
box 0 0 0 0
set reaches [dict create]
set stubs [dict create]

# place the switch row, closer together along the na and nb bars
# Bank switches that face each other keep the full gap, so the bars get
# shorter without coupling the bank bits.
set lefts {}
set x 0.0
set previous {"" ""}
foreach {name w nf gate outer inner side} $switches {
    lassign $previous previous_outer previous_inner
    if {$previous_inner ne ""} {
        set close [expr {$inner in $bar_nets && $previous_inner in $bar_nets}]
        if {[string match bit* $outer] && [string match bit* $previous_outer]} {
            set close 0
        }
        set x [expr {$x + ($close ? $bar_gap : $switch_gap)}]
    }
    lappend lefts $x
    set x [expr {$x + $nf * [pitch [expr {double($w) / $nf}]] + 0.3}]
    set previous [list $outer $inner]
}
set row_left [expr {-$x / 2.0}]
set row_right [expr {$x / 2.0}]
set rail_bottom -2.0
set rail_top -1.4
set bars [dict create]

foreach {name w nf gate outer inner side} $switches left $lefts {
    set x [expr {$row_left + $left}]
    set finger [expr {double($w) / $nf}]
    magic::gencell sg13g2::sg13_lv_nmos $name w [format %g $finger] l 0.13 nf $nf \
        viagate 0 viasrc 0 viadrn 0 conn_gates 1 topc 1 botc 0
    set step [pitch $finger]
    place $name $x -0.18

    # contact columns, gate bar and terminal sides
    set first [expr {$x + 0.15}]
    set last [expr {$first + $nf * $step}]
    set bottom [expr {min(0.07, $finger / 2.0 - 0.08)}]
    set top [expr {max($finger - 0.07, $finger / 2.0 + 0.08)}]
    set gate_y [expr {max($finger, 0.25) + 0.14}]
    if {$side eq "b"} {
        set sign -1
        set near $last
        set far $first
    } else {
        set sign 1
        set near $first
        set far $last
    }
    set gate_x [expr {$near + $sign * $step / 2.0}]
    set inner_x [expr {$near - $sign * 0.6}]
    set outer_x $far

    # join the outer columns on metal2, end columns widened for the minimum area
    for {set column 0} {$column <= $nf} {incr column 2} {
        set cx [expr {$first + $column * $step}]
        set left [expr {$cx - ($column == 0 ? 0.23 : 0.13)}]
        set right [expr {$cx + ($column == $nf ? 0.23 : 0.13)}]
        rect m1 $left [expr {$bottom - 0.15}] $right $top
        via via1 $cx [expr {$bottom - 0.005}]
    }
    rect m2 [expr {$first - 0.15}] [expr {$bottom - 0.15}] [expr {$last + 0.15}] [expr {$bottom + 0.14}]

    # join the inner columns on a metal1 bar below
    set bar_low [expr {$bottom - 0.65}]
    set bar_high [expr {$bottom - 0.35}]
    if {$inner in $bar_nets} {
        lassign $node_bar bar_low bar_high
    }
    for {set column 1} {$column < $nf} {incr column 2} {
        set cx [expr {$first + $column * $step}]
        rect m1 [expr {$cx - 0.13}] $bar_high [expr {$cx + 0.13}] [expr {$bottom + 0.05}]
    }
    set bar_from [expr {$first + $step - 0.13}]
    set bar_to [expr {$last - $step + 0.13}]
    if {$inner eq "vss"} {
        rect m1 $bar_from $bar_low $bar_to $bar_high
        rect m1 $bar_from $rail_top $bar_to $bar_low
    } elseif {[catch {track_y $inner}]} {
        dict lappend bars $inner $bar_from $bar_to
    } else {
        rect m1 [expr {min($bar_from, $inner_x - 0.15)}] $bar_low [expr {max($bar_to, $inner_x + 0.15)}] $bar_high
        via via1 $inner_x [expr {$bar_low + 0.15}]
        vline m2 $inner_x $bar_low [expr {[track_y $inner] + 0.15}]
        reach $inner $inner_x
    }

    # outer net up to its track, or down to the rail
    if {$outer eq "vss"} {
        vline m2 $outer_x [expr {$rail_bottom + 0.15}] [expr {$bottom + 0.14}]
        via via1 $outer_x [expr {($rail_bottom + $rail_top) / 2.0}]
    } else {
        vline m2 $outer_x [expr {$bottom - 0.15}] [expr {[track_y $outer] + 0.15}]
        reach $outer $outer_x
    }

    # gate up to its track, or to a port patch
    rect m1 [expr {$gate_x - 0.15}] $gate_y [expr {$gate_x + 0.15}] [expr {$gate_y + 0.35}]
    via via1 $gate_x [expr {$gate_y + 0.175}]
    if {[catch {track_y $gate} gate_track]} {
        vline m2 $gate_x $gate_y 6.5
        rect m2 [expr {$gate_x - 0.2}] 6.0 [expr {$gate_x + 0.2}] 6.5
        box [grid $gate_x]um 6.25um [grid $gate_x]um 6.25um
        label $gate c m2
    } else {
        vline m2 $gate_x $gate_y [expr {$gate_track + 0.15}]
        reach $gate $gate_x
    }
}

# alpha and 1-alpha nodes on one metal1 bar each, to keep their fixed part small
dict for {net ends} $bars {
    set from [tcl::mathfunc::min {*}$ends]
    set to [tcl::mathfunc::max {*}$ends]
    lassign $node_bar low high
    rect m1 $from $low $to $high
    set middle [grid [expr {($low + $high) / 2.0}]]
    box [grid [expr {($from + $to) / 2.0}]]um ${middle}um [grid [expr {($from + $to) / 2.0}]]um ${middle}um
    label $net c m1
}

# capacitor array with its dummy ring
set array_y [expr {[track_y [lindex $array_tracks end]] + 2.0}]
set ring_columns [expr {$columns + 2}]
set ring_rows [expr {$rows + 2}]
set centre_column [expr {$ring_columns / 2}]
set plate [expr {$unit / 2.0 + 0.6}]
set track_nets [dict create]
for {set column 0} {$column < $columns} {incr column} {
    set nets {}
    foreach net $array_tracks {
        for {set row 0} {$row < $rows} {incr row} {
            if {[lindex $units [expr {$row * $columns + $column}]] eq $net} {
                lappend nets $net
                break
            }
        }
    }
    dict set track_nets $column $nets
}
set topmost [dict create]

for {set ring_column 0} {$ring_column < $ring_columns} {incr ring_column} {
    set cx [expr {($ring_column - $centre_column) * $pitch_x}]
    for {set ring_row 0} {$ring_row < $ring_rows} {incr ring_row} {
        set cy [expr {$array_y + $plate + $ring_row * $pitch_y}]
        set name [format cunit_%02d_%02d $ring_column $ring_row]
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $unit l $unit
        place $name [expr {$cx - $plate}] [expr {$cy - $plate}]

        # top plate out to a TopVia1 landing beside the unit
        rect m6 [expr {$cx + $unit / 2.0 - 0.2}] [expr {$cy - 0.82}] [expr {$cx + 3.94}] [expr {$cy + 0.82}]
        via via5 [expr {$cx + 3.31}] $cy 0.62

        set column [expr {$ring_column - 1}]
        set row [expr {$ring_row - 1}]
        set net dummy
        if {$column >= 0 && $column < $columns && $row >= 0 && $row < $rows} {
            set net [lindex $units [expr {($rows - 1 - $row) * $columns + $column}]]
        }
        if {$net eq "dummy"} {
            # both plates on vss
            rect m5 [expr {$cx + $plate - 0.1}] [expr {$cy - 0.31}] [expr {$cx + 3.62}] [expr {$cy + 0.31}]
            continue
        }
        set index [lsearch [dict get $track_nets $column] $net]
        set track_x [expr {$cx + 4.3 + $index * $channel_pitch}]
        rect m5 [expr {$cx + 3.0}] [expr {$cy - 0.31}] [expr {$track_x + 0.15}] [expr {$cy + 0.31}]
        via via4 $track_x $cy
        set key "$column $net"
        if {![dict exists $topmost $key] || [dict get $topmost $key] < $cy} {
            dict set topmost $key $cy
        }
    }
    # bottom plates of the column on one metal5 sheet
    set sheet_top [expr {$array_y + ($ring_rows - 1) * $pitch_y + 2.0 * $plate}]
    rect m5 [expr {$cx - $plate}] $array_y [expr {$cx + $plate}] $sheet_top
}

# array tracks down to the buses
dict for {key y} $topmost {
    lassign $key column net
    set index [lsearch [dict get $track_nets $column] $net]
    set cx [expr {($column + 1 - $centre_column) * $pitch_x}]
    set track_x [expr {$cx + 4.3 + $index * $channel_pitch}]
    vline m4 $track_x [expr {[track_y $net] - 0.15}] [expr {$y + 0.15}] $thin
    via via3 $track_x [track_y $net]
    reach $net $track_x m4
}

# bus tracks
dict for {net places} $reaches {
    set y [track_y $net]
    set from [expr {[tcl::mathfunc::min {*}$places] - 0.15}]
    set to [expr {[tcl::mathfunc::max {*}$places] + 0.15}]
    set width [expr {$net in $array_tracks ? $thin : $wire}]
    rect m3 $from [expr {$y - $width / 2.0}] $to [expr {$y + $width / 2.0}]
}

# vias where the switch stubs meet their tracks
dict for {net places} $stubs {
    set y [track_y $net]
    foreach place $places {
        via via2 $place $y
    }
}

# vss: rail with substrate taps, array sheets joined and brought down
set array_left [expr {-$centre_column * $pitch_x - $plate}]
set array_right [expr {$centre_column * $pitch_x + 3.62}]
set drop [expr {max($row_right, $array_right) + 1.5}]
set sheet_top [expr {$array_y + ($ring_rows - 1) * $pitch_y + 2.0 * $plate}]
rect m5 [expr {-$drop - 0.5}] [expr {$array_y - 1.2}] [expr {$drop + 0.5}] [expr {$array_y + 0.1}]
rect m5 $array_left [expr {$sheet_top - 0.1}] $array_right [expr {$sheet_top + 1.2}]
rect m1 [expr {-$drop - 0.5}] $rail_bottom [expr {$drop + 0.5}] $rail_top
box [grid [expr {$row_left - 0.5}]]um -1.85um [grid [expr {$row_right + 0.5}]]um -1.55um
sg13g2::subconn_draw
foreach side {-1 1} {
    set dx [expr {$side * $drop}]
    via via4 $dx [expr {$array_y - 0.55}]
    vline m4 $dx [expr {$rail_bottom + 0.15}] [expr {$array_y - 0.4}]
    rect m3 [expr {$dx - 0.25}] [expr {$rail_bottom}] [expr {$dx + 0.25}] $rail_top
    rect m2 [expr {$dx - 0.25}] [expr {$rail_bottom}] [expr {$dx + 0.25}] $rail_top
    via via3 $dx [expr {($rail_bottom + $rail_top) / 2.0}]
    via via2 $dx [expr {($rail_bottom + $rail_top) / 2.0}]
    via via1 $dx [expr {($rail_bottom + $rail_top) / 2.0}]
}

# labels on the tracks
foreach net [concat $ports $labels] {
    if {[dict exists $reaches $net]} {
        set places [dict get $reaches $net]
        set lx [expr {[tcl::mathfunc::min {*}$places] - 0.125}]
        box [grid $lx]um [grid [track_y $net]]um [grid $lx]um [grid [track_y $net]]um
        label $net c m3
    }
}
set vss_x [grid [expr {$row_left - 1.0}]]
box ${vss_x}um [grid [expr {($rail_bottom + $rail_top) / 2.0}]]um ${vss_x}um [grid [expr {($rail_bottom + $rail_top) / 2.0}]]um
label vss c m1
set vdd_x [expr {-$drop - 2.0}]
rect m1 [expr {$vdd_x - 0.3}] $rail_bottom [expr {$vdd_x + 0.3}] $rail_top
box [grid $vdd_x]um -1.7um [grid $vdd_x]um -1.7um
label vdd c m1

# ports in the schematic's order
set number 1
foreach net $ports {
    findlabel $net
    port make $number
    incr number
}

save beam_slice
catch {cellname delete "(UNNAMED)"}
writeall force
quit -noprompt
