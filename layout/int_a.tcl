# int_a: the first integrator drawn in Magic with the kit's device generators. Run by `make layout-files`
# (mk/layout.mk) from build/layout; writes int_a.mag and int_a.gds there.
#
# Floorplan, bottom to top: ugb_buf (layout/ugb_buf.tcl); a channel where X1 and V1 jog onto the
# buffer's IN and OUT; the PMOS row of the switches under the complement clock buses; the NMOS row
# under the true clock buses; a channel where the plate nets jog onto the pins of the capacitor array
# (layout/int_a_caps.tcl). Each transmission gate is one column, NMOS over PMOS, between two vertical
# Metal3 net lines, so that the chain VH-CAX-X1-CBX-VRX-VCM-VRY2-CAY-V1-CBY-OUT runs left to right with
# no crossing. The preset switch (X1 to VCM) sits apart at the left and reaches its nets on Metal4.

set here [file dirname [file normalize [info script]]]

# fractional units, as in the schematic (Ca trimmed for the gain, Ci1 less X1's extracted strays)
set ca_fraction_l 6.50
set cb_fraction_l 2.64
set ci1_fraction_l 8.61
source [file join $here ugb_buf.tcl]
source [file join $here int_a_caps.tcl]

# ---- drawing primitives (um)
proc snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# A single cut between two metals, centred at (x, y), with 70 nm of both metals around it.
proc via {cut x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $cut]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $cut]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
}

# ---- switch transistors
# The generator's hv MOS at l = 0.45 um with gate contacts at both ends, about its own centre:
# source/drain Metal1 stripes at x = 0.83 (i - nf/2) (drains on even i) over |y| < wf/2 - 0.07, gate
# pads with Metal2 at y = +-(wf/2 + 0.22), and a Metal1 guard ring whose outer edge is
# 0.83 nf/2 + 0.59 and wf/2 + 0.67 from the centre. A gate contacted at one end only leaves its far
# end too close to the ring's implant (pSD.i, pSD.j). Source and drain vias are left out: this file straps
# the stripes on Metal2 itself, drains and sources at different heights.
set finger_pitch 0.83

# Place a device with the outer corner of its guard ring at (x, y).
proc mos {inst kind wf nf x y} {
    set pitch $::finger_pitch
    box $x $y $x $y
    magic::gencell sg13g2::sg13_hv_[expr {$kind eq "n" ? "nmos" : "pmos"}] $inst w $wf l 0.45 nf $nf m 1 \
        guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 100
    set half_x [expr {$pitch * $nf / 2.0 + 0.59}]
    set half_y [expr {$wf / 2.0 + 0.67}]
    set cx [expr {$x + $half_x}]
    set cy [expr {$y + $half_y}]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
    select clear

    # gate straps over the generator's Metal2 gate pads, at least 0.6 um long (M2.d)
    set g1 [expr {$cx - $pitch * ($nf - 1) / 2.0 - 0.115}]
    set g2 [expr {max($cx + $pitch * ($nf - 1) / 2.0 + 0.115, $g1 + 0.6)}]
    set gate_dy [expr {$wf / 2.0 + 0.22}]
    foreach gy [list [expr {$cy - $gate_dy}] [expr {$cy + $gate_dy}]] {
        rect metal2 $g1 [expr {$gy - 0.145}] $g2 [expr {$gy + 0.145}]
    }

    # drain and source straps, a via1 on each of their stripes
    set drain_y [expr {$cy - $wf / 6.0}]
    set source_y [expr {$cy + $wf / 6.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        via via1 [expr {$cx + $pitch * ($i - $nf / 2.0)}] [expr {$i % 2 ? $source_y : $drain_y}]
    }

    # the NMOS is reached from its clock bus above, the PMOS from below
    return [dict create gate_x [expr {$g1 + 0.115}] gate_y [expr {$kind eq "n" ? $cy + $gate_dy : $cy - $gate_dy}] \
                drain_y $drain_y source_y $source_y \
                left [expr {$cx - $pitch * $nf / 2.0}] right [expr {$cx + $pitch * $nf / 2.0}] \
                ring_top [expr {$y + 2 * $half_y}] ring_right [expr {$x + 2 * $half_x}]]
}

# A Metal2 strap from a device's stripes out to a net line, with a via2 onto the line.
proc strap {device which line_x} {
    set y [dict get $device ${which}_y]
    set x1 [expr {min([dict get $device left], $line_x) - 0.15}]
    set x2 [expr {max([dict get $device right], $line_x) + 0.15}]
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via via2 $line_x $y
}

# A gate's Metal3 riser from its strap to its clock bus, with a via2 at each end.
proc gate_to_bus {device bus_y} {
    set x [dict get $device gate_x]
    set y [dict get $device gate_y]
    via via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $bus_y) - 0.18}] [expr {$x + 0.2}] [expr {max($y, $bus_y) + 0.18}]
    via via2 $x $bus_y
}

# ---- switch block
# name, left net, right net, fingers, NMOS and PMOS width (um), their gates. PMOS fingers are all
# 8 um wide, so that the rings' tops meet the VDD rail, and a column's NMOS has as many fingers as
# its PMOS, each at most 6 um wide. At AVDD 3.0 V the PMOS carries nearly all the current near VCM
# and above it, so the p1 switches are PMOS-heavy: the NMOS is kept for the half whose X1 sits below
# VCM, where the PMOS weakens. A row named - has no device and draws only its right net's line,
# line_pitch right of its left net's.
set gates {
    {ca_vh  VH  CAX 2 12 16 P2  P2B}
    {ca_x   CAX X1  6 12 48 P1A P1AB}
    {cb_x   X1  CBX 6 12 48 P1A P1AB}
    {cb_vcm CBX VRX 2 12 16 P2A P2AB}
    {-      VRX VCM}
    {-      VCM VRY2}
    {ca_vcm VRY2 CAY 2 12 16 P2A P2AB}
    {ca_y   CAY V1  8 40 64 P1  P1B}
    {cb_y   V1  CBY 8 40 64 P1  P1B}
    {cb_out CBY OUT 2 12 16 P2  P2B}
}
set n_finger 6
set p_finger 8
set gap 2.4            ;# ring to ring, with a net line in the middle

# Two lines with no device between them keep Metal3's space for lines over 0.39 um wide (Mn.e,
# 0.24 um) and no more: the wider pitch of a whole gap would push OUT's line into the VSS riser at
# the array's VSS pin.
set line_pitch 0.7

# Heights: the PMOS row from y = 0, the VDD rail on its rings' tops, the VSS rail under the NMOS
# rings, the NMOS row from y_n, and one clock bus a net on each side.
set y_n 12.5
set bus_pitch 0.9
set n_buses {P1A P1 P2A P2 PRST}
set p_buses {P1AB P1B P2AB P2B PRSTB}

proc bus_y {name} {
    set i [lsearch $::n_buses $name]
    if {$i >= 0} {
        return [expr {$::y_n + $::n_finger + 2.2 + $::bus_pitch * $i}]
    }
    return [expr {-1.4 - $::bus_pitch * [lsearch $::p_buses $name]}]
}

proc draw_switches {x0} {
    set lines [dict create]
    set x $x0

    # preset switch, X1 to VCM, with its own two lines
    set line_a [expr {$x + 0.8}]
    set x [expr {$line_a + $::gap / 2}]
    set n [mos pre_n n 2 1 $x $::y_n]
    set p [mos pre_p p 2 1 $x 0]
    set line_b [expr {[dict get $n ring_right] + $::gap / 2}]
    foreach device [list $n $p] {
        strap $device drain $line_a
        strap $device source $line_b
    }
    gate_to_bus $n [bus_y PRST]
    gate_to_bus $p [bus_y PRSTB]
    # the short PMOS's ring reaches the VDD rail on Metal1
    rect metal1 $x [expr {[dict get $p ring_top] - 0.16}] [expr {$x + 0.6}] [expr {$::p_finger + 1.34}]
    set pre_lines [list $line_a $line_b]

    # transmission gates, one column each
    set x [expr {$line_b + 2.0 + $::gap}]
    set line [expr {$x - $::gap / 2}]
    dict set lines VH $line
    foreach entry $::gates {
        lassign $entry name left right nf wn wp gn gp
        if {$name eq "-"} {
            set next [expr {[dict get $lines $left] + $::line_pitch}]
            dict set lines $right $next
            set x [expr {$next + $::gap / 2}]
            continue
        }
        set n [mos ${name}_n n [expr {double($wn) / $nf}] $nf $x $::y_n]
        set p [mos ${name}_p p [expr {double($wp) / $nf}] $nf $x 0]
        set next [expr {[dict get $n ring_right] + $::gap / 2}]
        foreach device [list $n $p] {
            strap $device drain [dict get $lines $left]
            strap $device source $next
        }
        gate_to_bus $n [bus_y $gn]
        gate_to_bus $p [bus_y $gp]
        dict set lines $right $next
        set x [expr {$next + $::gap / 2}]
    }
    set x_end [expr {$x - $::gap / 2 + 1.0}]

    # rails and buses
    set top_p [expr {$::p_finger + 1.34 - 0.16}]
    rect metal1 $x0 $top_p $x_end [expr {$top_p + 1.0}]
    rect metal1 $x0 [expr {$::y_n - 1.0}] $x_end [expr {$::y_n + 0.16}]
    foreach name [concat $::n_buses $::p_buses] {
        set y [bus_y $name]
        rect metal2 $x0 [expr {$y - 0.19}] $x_end [expr {$y + 0.19}]
    }

    # net lines, from below the PMOS buses to above the NMOS buses
    set y_lo [expr {[bus_y PRSTB] - 1.0}]
    set y_hi [expr {[bus_y PRST] + 1.0}]
    foreach x_line [concat [dict values $lines] $pre_lines] {
        rect metal3 [expr {$x_line - 0.22}] $y_lo [expr {$x_line + 0.22}] $y_hi
    }

    # the preset's lines onto X1 and VCM, on Metal4 across the lines between
    foreach {x_line net y} [list $line_a X1 [expr {$::y_n + 2.0}] $line_b VCM [expr {$::y_n + 4.0}]] {
        via via3 $x_line $y
        via via3 [dict get $lines $net] $y
        rect metal4 [expr {$x_line - 0.2}] [expr {$y - 0.2}] [expr {[dict get $lines $net] + 0.2}] [expr {$y + 0.2}]
    }
    return [dict create lines $lines x_end $x_end y_lo $y_lo y_hi $y_hi]
}

# ---- int_a
# The capacitor array's pins on its bottom edge (Metal4, x from its origin) and the order of the
# channel's Metal4 tracks from the bottom. CBY's line rises at nearly the x of CBX's pin, so CBY's
# track lies below CBX's. X1 runs straight up from its line into its pin.
set cap_pins {X1 50.6 VCM 54.5 CAX 63.5 CAY 71.0 CBX 82.5 CBY 90.0 VSS 98.0}
set tracks {CBY CAY VCM CAX CBX}
set track_pitch 1.2

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.22}] [expr {min($y1, $y2)}] [expr {$x + 0.22}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# ugb_buf's pins (layout/ugb_buf.tcl): IN and OUT on Metal3 at its top edge, IB on Metal3 at its
# left edge, VDD and VSS rails on Metal1 and Metal2 along its top and bottom.
set buf_pins {IN 4.975 OUT 25.28}
set buf_left {IB 11.4}
set buf_size {119.18 58.02}

# A net from its line along a Metal4 track to a pin: Metal3 from y_line to the track at y on each
# side, a via3 at each end of the track.
proc jog {x_line y_line y x_pin y_pin} {
    vline metal3 $x_line $y_line $y
    via via3 $x_line $y
    hline metal4 $y $x_line $x_pin
    via via3 $x_pin $y
    vline metal3 $x_pin $y $y_pin
}

proc draw_int_a {} {
    load int_a_sw
    set sw [draw_switches 0]
    draw_int_a_caps
    load ugb_buf
    draw_ugb_buf
    load int_a
    lassign $::buf_size buf_w buf_h
    place ugb_buf 0 0

    # the switches above the buffer, X1's line under the array's X1 pin
    set x_sw [expr {[dict get $::cap_pins X1] - [dict get $sw lines X1]}]
    set y_sw [expr {$buf_h + 1.0 + 2 * $::track_pitch + 0.6 - [dict get $sw y_lo]}]
    place int_a_sw $x_sw $y_sw
    set line [dict create]
    dict for {net x} [dict get $sw lines] {
        dict set line $net [expr {$x_sw + $x}]
    }
    set top [expr {$y_sw + [dict get $sw y_hi]}]
    set bottom [expr {$y_sw + [dict get $sw y_lo]}]
    set y_caps [expr {$top + 1.0 + $::track_pitch * [llength $::tracks] + 0.6}]
    place int_a_caps 0 $y_caps

    # top channel: each plate net up its line, along its track and up to its pin
    set y [expr {$top + 1.0}]
    foreach net $::tracks {
        set x_pin [dict get $::cap_pins $net]
        jog [dict get $line $net] $top $y $x_pin [expr {$y_caps + 0.3}]
        via via3 $x_pin [expr {$y_caps + 0.3}]
        set y [expr {$y + $::track_pitch}]
    }
    set x1 [dict get $line X1]
    vline metal3 $x1 $top [expr {$y_caps + 0.3}]
    via via3 $x1 [expr {$y_caps + 0.3}]

    # bottom channel: X1 and V1 down their lines and along a track to the buffer's IN and OUT
    set y [expr {$buf_h + 1.0}]
    foreach {net pin} {V1 OUT X1 IN} {
        jog [dict get $line $net] $bottom $y [dict get $::buf_pins $pin] [expr {$buf_h - 0.5}]
        set y [expr {$y + $::track_pitch}]
    }

    # VDD: the switches' rail drawn on to the left, down on Metal3 to the buffer's rail
    set vdd_y [expr {$y_sw + $::p_finger + 1.68}]
    set x_vdd [expr {$x_sw - 1.5}]
    rect metal1 [expr {$x_vdd - 0.5}] [expr {$vdd_y - 0.5}] [expr {$x_sw + 0.5}] [expr {$vdd_y + 0.5}]
    via via1 $x_vdd $vdd_y
    via via2 $x_vdd $vdd_y
    via via2 $x_vdd [expr {$buf_h - 0.8}]
    vline metal3 $x_vdd [expr {$buf_h - 0.8}] $vdd_y

    # VSS: the NMOS row's rail drawn on to the right, under the array's VSS pin (its dummies) and down
    # on Metal3 beside the buffer to the buffer's rail
    set vss_y [expr {$y_sw + $::y_n - 0.42}]
    set x_vss [dict get $::cap_pins VSS]
    set x_edge [expr {$buf_w + 1.2}]
    rect metal1 [expr {$x_sw + [dict get $sw x_end] - 0.5}] [expr {$vss_y - 0.5}] [expr {$x_edge + 0.5}] [expr {$vss_y + 0.5}]
    foreach x [list $x_vss $x_edge] {
        via via1 $x $vss_y
        via via2 $x $vss_y
    }
    vline metal3 $x_vss $vss_y [expr {$y_caps + 0.3}]
    via via3 $x_vss [expr {$y_caps + 0.3}]
    rect metal2 [expr {$buf_w - 1.0}] 0 [expr {$x_edge + 0.5}] 1.4
    via via2 $x_edge 0.7
    vline metal3 $x_edge 0.7 $vss_y

    # ports, in the order of the schematic's .subckt line
    pin VDD metal1 [expr {$x_vdd - 0.5}] [expr {$vdd_y - 0.5}] $x_vdd [expr {$vdd_y + 0.5}]
    pin VSS metal1 $x_edge [expr {$vss_y - 0.5}] [expr {$x_edge + 0.5}] [expr {$vss_y + 0.5}]
    foreach net {VH OUT V1 X1 VCM VRX VRY2} {
        set x [dict get $line $net]
        pin $net metal3 [expr {$x - 0.22}] [expr {$top - 0.5}] [expr {$x + 0.22}] $top
    }
    foreach {net y} $::buf_left {
        pin $net metal3 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
    }
    foreach net {P1 P1B P1A P1AB P2 P2B P2A P2AB PRST PRSTB} {
        set y [expr {$y_sw + [bus_y $net]}]
        pin $net metal2 $x_sw [expr {$y - 0.19}] [expr {$x_sw + 0.5}] [expr {$y + 0.19}]
    }
}

# ---- run as Magic's script from the build folder
if {[info exists ::int_a_library_only]} {
    return
}
drc off
draw_int_a
select top cell
writeall force
gds write int_a.gds
quit -noprompt
