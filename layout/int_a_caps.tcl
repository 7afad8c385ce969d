# int_a capacitor array (Ca, Cb, Ci1) in unit cap_cmim with a dummy ring

# Fractional unit lengths in um, kept if the caller has set them
if {![info exists ::ca_fraction_l]} {set ::ca_fraction_l 6.50}
if {![info exists ::cb_fraction_l]} {set ::cb_fraction_l 2.64}
if {![info exists ::ci1_fraction_l]} {set ::ci1_fraction_l 8.61}

namespace eval int_a_caps {
    # Unit width, plate edges from a unit centre, and the track strip height
    variable unit 12.9
    variable bottom_edge 7.05
    variable top_edge 6.25
    variable half_wire 0.82
    variable strip 18.0

    # The pitch leaves one TopMetal1 track (1.64 um at 1.64 um spacing) between
    # the top plates of every pair of neighbouring units.
    variable pitch 17.42

    # Slot map (A, B and I are full units of Ca, Cb and Ci1, lower case letters
    # their fractional units, D dummies). X1 is wired only between its own plates
    # and dummies, and drops between c1 and c2. The centroids coincide in y. In x,
    # Ci1 is 0.02 pitch left, Ca 0.30 left and Cb 0.31 right of the centre,
    # because the fractions of Ca and Cb sit in the outer columns.
    #
    #        c-1  c0   c1   c2   c3   c4
    #   r3    D    D    D    D    D    D
    #   r2    D    B    D    I    A    D
    #   r1    D    a    I    i    b    D
    #   r0    D    A    I    D    B    D
    #   r-1   D    D    D    D    D    D
    variable core {
        {B D I A}
        {a I i b}
        {A I D B}
    }
}

# Unit centres, with the lower left corner of the cell at the origin
proc int_a_caps::x {column} {
    variable pitch
    variable bottom_edge
    return [expr {$bottom_edge + ($column + 1) * $pitch}]
}

proc int_a_caps::y {row} {
    variable pitch
    variable strip
    return [expr {$strip + ($row + 1) * $pitch}]
}

proc int_a_caps::rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc int_a_caps::via {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Fractional units stay centred in their slots, so a new length moves nothing
# else. It must stay between 2.04 um (the X1 bridge on i) and 12.9 um.
proc int_a_caps::length {kind} {
    variable unit
    switch $kind {
        a {return $::ca_fraction_l}
        b {return $::cb_fraction_l}
        i {return $::ci1_fraction_l}
        default {return $unit}
    }
}

proc int_a_caps::place {name kind column row} {
    variable unit
    variable bottom_edge
    set l [length $kind]
    set half [expr {round(($l + 1.2) * 100.0) / 200.0}]
    set x [expr {[x $column] - $bottom_edge}]
    set y [expr {[y $row] - $half}]
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $unit l $l doports 0
}

# Top plate and Metal5 half heights of a slot
proc int_a_caps::top_half {kind} {
    return [expr {([length $kind] - 0.4) / 2.0}]
}

proc int_a_caps::plate_half {kind} {
    return [expr {([length $kind] + 1.2) / 2.0}]
}

# Bridges join the plates of two neighbouring slots of one capacitor. With
# tie 1 a TopVia1 in the gap shorts the plates (dummies).
proc int_a_caps::bridge_vertical {column lower lower_kind upper_kind tie} {
    variable half_wire
    set x [x $column]
    set y1 [y $lower]
    set y2 [y [expr {$lower + 1}]]
    rect metal5 [expr {$x - 1.0}] [expr {$y1 + [plate_half $lower_kind] - 0.1}] \
        [expr {$x + 1.0}] [expr {$y2 - [plate_half $upper_kind] + 0.1}]
    rect metal6 [expr {$x - $half_wire}] [expr {$y1 + [top_half $lower_kind] - 0.1}] \
        [expr {$x + $half_wire}] [expr {$y2 - [top_half $upper_kind] + 0.1}]
    if {$tie} {
        via via5 $x [expr {($y1 + $y2) / 2.0}] 1.0
    }
}

proc int_a_caps::bridge_horizontal {left right row tie} {
    variable half_wire
    variable top_edge
    variable bottom_edge
    set y [y $row]
    set x1 [x $left]
    set x2 [x $right]
    rect metal5 [expr {$x1 + $bottom_edge - 0.1}] [expr {$y - 1.0}] \
        [expr {$x2 - $bottom_edge + 0.1}] [expr {$y + 1.0}]
    rect metal6 [expr {$x1 + $top_edge - 0.1}] [expr {$y - $half_wire}] \
        [expr {$x2 - $top_edge + 0.1}] [expr {$y + $half_wire}]
    if {$tie} {
        via via5 [expr {($x1 + $x2) / 2.0}] $y 1.0
    }
}

# TopMetal1 down to Metal4 at a channel crossing, and Metal4 on to the track
proc int_a_caps::hop {x high track} {
    rect metal5 [expr {$x - 0.5}] [expr {$high - 2.0}] [expr {$x + 0.5}] [expr {$high + 0.5}]
    rect metal4 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$high - 1.2}]
    via via5 $x $high 1.0
    via via4 $x [expr {$high - 1.5}] 0.6
    via via3 $x $track 0.6
}

# TopMetal1 down to a Metal4 port at the bottom edge
proc int_a_caps::port_stack {x} {
    rect metal6 [expr {$x - 0.82}] 2.0 [expr {$x + 0.82}] 3.3
    rect metal5 [expr {$x - 0.5}] 1.0 [expr {$x + 0.5}] 3.3
    rect metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.8
    via via5 $x 2.8 1.0
    via via4 $x 1.4 0.6
}

# Metal4 drop from a bottom plate to its Metal3 track
proc int_a_caps::drop {x row track} {
    set y [y $row]
    rect metal4 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via4 $x $y 0.6
    via via3 $x $track 0.6
}

proc int_a_caps::kind {column row} {
    variable core
    if {$row >= 0 && $row <= 2 && $column >= 0 && $column <= 3} {
        return [lindex $core [expr {2 - $row}] $column]
    }
    return D
}

# Metal3 tracks under the ring, and the Metal4 port columns below them
proc int_a_caps::track {name} {
    set index [lsearch {VSS CAY CBY VCM CAX CBX} $name]
    return [expr {10.6 - 1.4 * $index}]
}

proc int_a_caps::draw {} {
    variable pitch
    variable half_wire
    variable top_edge
    set w $half_wire
    set half_pitch [expr {$pitch / 2.0}]

    # Units
    for {set row -1} {$row <= 3} {incr row} {
        for {set column -1} {$column <= 4} {incr column} {
            place U[expr {$column + 1}][expr {$row + 1}] [kind $column $row] $column $row
        }
    }

    # Ci1, Ca and Cb plates
    bridge_vertical 1 0 I I 0
    bridge_horizontal 1 2 1 0
    bridge_vertical 2 1 i I 0
    bridge_vertical 0 0 A a 0
    bridge_vertical 3 0 B b 0

    # Dummy ring and inner dummies
    for {set row -1} {$row < 3} {incr row} {
        bridge_vertical -1 $row D D 1
        bridge_vertical 4 $row D D 1
    }
    for {set column -1} {$column < 4} {incr column} {
        bridge_horizontal $column [expr {$column + 1}] 3 1
    }
    bridge_vertical 2 -1 D D 1
    bridge_vertical 1 2 D D 1

    # Top plate ties of the lower ring dummies that have no bridge
    set y [y -1]
    foreach column {0 1 3} {
        set x [x $column]
        rect metal5 [expr {$x - 1.0}] [expr {$y - 6.95}] [expr {$x + 1.0}] [expr {$y - 8.9}]
        rect metal6 [expr {$x - $w}] [expr {$y - $top_edge + 0.1}] [expr {$x + $w}] [expr {$y - 9.0}]
        via via5 $x [expr {$y - 8.3}] 1.0
    }

    # CAX and CBX leave TopMetal1 above the lower dummy row and pass it on
    # Metal4, which takes about 4.5 fF off each of them to VSS.
    set low [expr {[y -1] + $half_pitch}]

    # Top plate tracks leave a unit at the lower corner of its top plate
    set corner [expr {$top_edge - 0.1}]

    # X1 down between c1 and c2
    set x [expr {[x 2] - $half_pitch}]
    set y [expr {[y 0] - $corner}]
    rect metal6 [expr {[x 1] + $corner}] $y [expr {$x + $w}] [expr {$y + 2 * $w}]
    rect metal6 [expr {$x - $w}] [expr {$y + 2 * $w}] [expr {$x + $w}] 2.0
    port_stack $x

    # CBX from the upper left unit and the lower right pair
    foreach {column row} {0 2 3 0} {
        set x [expr {[x $column] - $half_pitch}]
        set y [expr {[y $row] - $corner}]
        rect metal6 [expr {$x - $w}] $y [expr {[x $column] - $corner}] [expr {$y + 2 * $w}]
        rect metal6 [expr {$x - $w}] [expr {$y + 2 * $w}] [expr {$x + $w}] [expr {$low - 0.7}]
        hop $x $low [track CBX]
    }

    # CAX from the upper right unit and the lower left pair
    set x [expr {[x 4] - $half_pitch}]
    set y [expr {[y 2] - $corner}]
    rect metal6 [expr {[x 3] + $corner}] $y [expr {$x + $w}] [expr {$y + 2 * $w}]
    rect metal6 [expr {$x - $w}] [expr {$y + 2 * $w}] [expr {$x + $w}] [expr {$low - 0.7}]
    hop $x $low [track CAX]
    set stub [expr {[x 0] + 4.5}]
    set x [expr {[x 1] - $half_pitch}]
    rect metal6 [expr {$stub - $w}] [expr {[y 0] - $corner}] [expr {$stub + $w}] [expr {$low - $w}]
    rect metal6 [expr {$stub - $w}] [expr {$low - $w}] [expr {$x + $w}] [expr {$low + $w}]
    hop $x $low [track CAX]

    # Bottom plates down to the tracks
    drop [expr {[x 0] - 3.0}] 0 [track CAY]
    drop [expr {[x 3] + 3.0}] 2 [track CAY]
    drop [expr {[x 3] - 3.0}] 0 [track CBY]
    drop [expr {[x 0] + 3.0}] 2 [track CBY]
    drop [expr {[x 1] - 3.0}] 0 [track VCM]
    for {set column -1} {$column <= 4} {incr column} {
        drop [x $column] -1 [track VSS]
    }

    # Tracks and ports, in port order from left to right, with the port columns
    # clear of the Metal4 drops
    set ports [dict create X1 [expr {[x 2] - $half_pitch}] VCM 54.5 CAX 63.5 CAY 71.0 \
        CBX 82.5 CBY 90.0 VSS 98.0]
    set reach [dict create \
        VSS [list [x -1] [x 4]] \
        CAY [list [expr {[x 0] - 3.0}] [expr {[x 3] + 3.0}]] \
        CBY [list [expr {[x 0] + 3.0}] [expr {[x 3] - 3.0}]] \
        VCM [list [expr {[x 1] - 3.0}]] \
        CAX [list [expr {[x 1] - $half_pitch}] [expr {[x 4] - $half_pitch}]] \
        CBX [list [expr {[x 0] - $half_pitch}] [expr {[x 3] - $half_pitch}]]]
    dict for {name xs} $reach {
        set port [dict get $ports $name]
        lappend xs $port
        set t [track $name]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$t - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$t + 0.3}]
        rect metal4 [expr {$port - 0.3}] 0 [expr {$port + 0.3}] [expr {$t + 0.3}]
        via via3 $port $t 0.6
    }
    dict for {name x} $ports {
        box [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
        label $name c metal4
        select area label
        port make
        select clear
    }
}

# Draws the array into the cell (loaded, or made) and leaves the saving to the caller
proc draw_int_a_caps {{cell int_a_caps}} {
    load $cell
    int_a_caps::draw
    box values 0 0 0 0
}
