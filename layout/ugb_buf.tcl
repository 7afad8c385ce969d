# ugb_buf: complementary source follower of int_a, drawn with the kit's Magic device generators

namespace eval ugb {
    variable dev
    variable m3 {}
}

# Geometry helpers

proc ugb::snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc ugb::rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# A cut area with both metals grown by 0.06 um on every side
proc ugb::cut {level x1 y1 x2 y2} {
    set below [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $level]
    set above [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $level]
    rect $below [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect $above [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via$level $x1 $y1 $x2 $y2
}

# Single cuts from metal $from up to metal $to, centred on (x, y)
proc ugb::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        cut $level [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# Metal3 verticals are recorded per net, so that a short between two of them stops the script
proc ugb::clash {net x y1 y2} {
    variable m3
    set lo [expr {min($y1, $y2) - 0.2}]
    set hi [expr {max($y1, $y2) + 0.2}]
    foreach seg $m3 {
        lassign $seg other ox olo ohi
        if {$other ne $net && abs($ox - $x) < 0.65 && $lo < $ohi + 0.25 && $hi > $olo - 0.25} {
            return $other
        }
    }
    return ""
}

proc ugb::riser {net x y1 y2} {
    variable m3
    set other [clash $net $x $y1 $y2]
    if {$other ne ""} {
        error "metal3 of $net at x=$x crosses $other"
    }
    set lo [expr {min($y1, $y2) - 0.2}]
    set hi [expr {max($y1, $y2) + 0.2}]
    lappend m3 [list $net $x $lo $hi]
    rect metal3 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
}

# Metal2 point (a bar or a pad) up to a metal4 trunk at height $yt
proc ugb::drop {net x y yt} {
    stack $x $y 2 3
    stack $x $yt 3 4
    riser $net $x $y $yt
}

proc ugb::trunk {x1 x2 y} {
    rect metal4 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
}

# MOS placement
#
# Every device is a generator cell with its own guard ring (the bulk tie). The ring side that the
# gate faces carries no contacts, so that the gate stub leaves the ring on metal1. Sources are the
# even diffusion strips (the outer ones) and go on metal2 to a bar on the far ring side, drains go
# to a bar on the gate side. "up" puts the gate and drains above the device, "down" below.

proc ugb::mos {name type w l nf x cy orient {dummy 0}} {
    variable dev

    # Ring and strip geometry of the generator's hv devices with a guard ring
    set pitch [expr {$l + 0.38}]
    set gx [expr {$nf * $pitch / 2.0 + 0.51}]
    set gy [expr {$w / 2.0 + 0.59}]
    set cx [expr {$x + $gx + 0.15}]
    set s [expr {$orient eq "up" ? 1 : -1}]
    if {$s > 0} {
        set sides {gtc 0 gbc 1}
    } else {
        set sides {gtc 1 gbc 0}
    }
    box [snap [expr {$cx - $gx}]] [snap [expr {$cy - $gy}]] [snap [expr {$cx - $gx}]] [snap [expr {$cy - $gy}]]
    magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf $nf m 1 guard 1 \
        full_metal 0 conn_gates 1 viagate 0 topc 1 botc 1 {*}$sides

    set gate_y [expr {$cy + $s * ($w / 2.0 + 0.22)}]
    set drain_y [expr {$cy + $s * $gy}]
    # The source bar sits 0.15 um outside the ring line, clear of the gate bar on that side
    set source_y [expr {$cy - $s * ($gy + 0.15)}]
    set sources {}
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$dummy || $k % 2 == 0} {
            lappend sources $xs
            set end $source_y
        } else {
            lappend drains $xs
            set end $drain_y
        }
        set inner [expr {$cy + ($end > $cy ? 1 : -1) * ($w / 2.0 - 0.1)}]
        rect metal2 [expr {$xs - 0.1}] $inner [expr {$xs + 0.1}] [expr {$end + ($end > $cy ? 0.25 : -0.25)}]
    }
    rect metal2 [expr {$cx - $gx}] [expr {$source_y - 0.25}] [expr {$cx + $gx}] [expr {$source_y + 0.25}]
    if {[llength $drains]} {
        rect metal2 [expr {$cx - $gx}] [expr {$drain_y - 0.25}] [expr {$cx + $gx}] [expr {$drain_y + 0.25}]
    }

    set first_gate [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    if {$dummy} {
        # Dummy gate tied to its own ring inside the cell
        rect metal1 [expr {$cx - $gx - 0.08}] [expr {$gate_y - 0.08}] $first_gate [expr {$gate_y + 0.08}]
    }

    set dev($name) [dict create cx $cx cy $cy gx $gx gy $gy s $s w $w \
        left [expr {$cx - $gx - 0.15}] right [expr {$cx + $gx + 0.15}] \
        gate_y $gate_y gate_x $first_gate \
        ring_y [expr {$cy - $s * $gy}] source_y $source_y drain_y $drain_y sources $sources drains $drains]
    return [dict get $dev($name) right]
}

proc ugb::get {name key} {
    variable dev
    return [dict get $dev($name) $key]
}

# Source bar tied to the ring (source = bulk) at the two ring corners. A wide metal1 pad along
# the ring line would sit 0.21 um from the gate bar over a long run (M1.e), so the cuts go where
# the gate bar does not reach.
proc ugb::tie_source {name} {
    set y [get $name ring_y]
    set out [expr {-[get $name s]}]
    set cx [get $name cx]
    set gx [get $name gx]
    foreach side {-1 1} {
        set xc [expr {$cx + $side * ($gx - 0.09)}]
        rect metal1 [expr {$xc - 0.2}] [expr {$y - 0.3}] [expr {$xc + 0.2}] [expr {$y + 0.3}]
        cut 1 [expr {$xc - 0.14}] [expr {$y - 0.14}] [expr {$xc + 0.14}] [expr {$y + 0.14}]
    }
    set ys [get $name source_y]
    rect metal2 [expr {$cx - $gx - 0.11}] [expr {min($ys - 0.25, $y - 0.2)}] \
        [expr {$cx + $gx + 0.11}] [expr {max($ys + 0.25, $y + 0.2)}]
}

# Metal1 links between neighbouring rings of one bulk net, at mid height
proc ugb::link_rings {names} {
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        set y [get $b cy]
        rect metal1 [expr {[get $a right] - 0.3}] [expr {$y - 0.2}] [expr {[get $b left] + 0.3}] [expr {$y + 0.2}]
    }
}

# A row of devices, left to right from x with gaps between the rings
proc ugb::row {x cy orient gap specs} {
    foreach spec $specs {
        lassign $spec name type w l nf dummy
        if {$dummy eq ""} {set dummy 0}
        set x [expr {[mos $name $type $w $l $nf $x $cy $orient $dummy] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Gate bus on metal1 at height y, with a stub down or up from each gate bar
proc ugb::gate_bus {y names} {
    set xs {}
    foreach name $names {
        set x [get $name gate_x]
        rect metal1 [expr {$x - 0.15}] [get $name gate_y] [expr {$x + 0.15}] $y
        lappend xs $x
    }
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# Middle of the gap between two neighbouring rings
proc ugb::gap {a b} {
    return [expr {([get $a right] + [get $b left]) / 2.0}]
}

proc ugb::label_port {net layer x y} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# Isolbox: nBuLay under a 1.05 um n-well ring with an n+ tap ring on metal1, outer corner at (x, y)
proc ugb::isolbox {x y width height} {
    set x2 [expr {$x + $width}]
    set y2 [expr {$y + $height}]
    rect dnwell [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    foreach {a b c d} [list $x $y $x2 [expr {$y + 1.05}]  $x [expr {$y2 - 1.05}] $x2 $y2 \
                           $x $y [expr {$x + 1.05}] $y2  [expr {$x2 - 1.05}] $y $x2 $y2] {
        rect nwell $a $b $c $d
    }
    set i 0.375
    set o 0.675
    foreach {a b c d} [list [expr {$x + $i}] [expr {$y + $i}] [expr {$x2 - $i}] [expr {$y + $o}] \
                           [expr {$x + $i}] [expr {$y2 - $o}] [expr {$x2 - $i}] [expr {$y2 - $i}] \
                           [expr {$x + $i}] [expr {$y + $i}] [expr {$x + $o}] [expr {$y2 - $i}] \
                           [expr {$x2 - $o}] [expr {$y + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]] {
        rect nsd $a $b $c $d
        rect metal1 $a $b $c $d
        rect nsc [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# Metal2 bar point of strip k of a device ("source" or "drain" bar)
proc ugb::at {name bar k} {
    set list [get $name ${bar}s]
    return [list [lindex $list $k] [get $name ${bar}_y]]
}

# Stack from a bar point up to a metal4 trunk. "free" takes the strip nearest the middle whose
# riser clears the others (any strip lies on both full-width bars).
proc ugb::bar_to {net name bar k yt} {
    set y [get $name ${bar}_y]
    if {$k ne "free"} {
        set x [lindex [get $name ${bar}s] $k]
    } else {
        set strips [concat [get $name sources] [get $name drains]]
        set x ""
        foreach candidate [lsort -command [list ugb::nearer [get $name cx]] $strips] {
            if {[clash $net $candidate $y $yt] eq ""} {
                set x $candidate
                break
            }
        }
        if {$x eq ""} {error "no free strip for $net on $name"}
    }
    drop $net $x $y $yt
    return $x
}

proc ugb::nearer {cx a b} {
    return [expr {abs($a - $cx) < abs($b - $cx) ? -1 : (abs($a - $cx) > abs($b - $cx) ? 1 : 0)}]
}

# Gate bus point (metal1) up to a metal4 trunk
proc ugb::bus_to {net x y yt} {
    stack $x $y 1 3
    stack $x $yt 3 4
    riser $net $x $y $yt
}

proc ugb::draw {} {
    set x0 2.0

    # NMOS mirror rows on IB, common centroid over two rows
    set cy_a 3.74
    set cy_b 10.52
    set cy_c 16.90
    set bus_ib 7.13
    set end_a [row $x0 $cy_a up 0.6 {
        {DA1 n 4 2 1 1}
        {MN4a n 4 2 15}
        {MN1a n 4 2 8}
        {MN0a n 4 2 2}
        {MN3a n 4 2 1}
        {MN4b n 4 2 15}
        {DA2 n 4 2 1 1}
    }]
    set end_b [row $x0 $cy_b down 0.6 {
        {DB1 n 4 2 1 1}
        {MN4c n 4 2 15}
        {MN3b n 4 2 1}
        {MN0b n 4 2 2}
        {MN1b n 4 2 8}
        {MN4d n 4 2 15}
        {DB2 n 4 2 1 1}
    }]
    set row_a {DA1 MN4a MN1a MN0a MN3a MN4b DA2}
    set row_b {DB1 MN4c MN3b MN0b MN1b MN4d DB2}
    foreach name [concat $row_a $row_b] {tie_source $name}
    link_rings $row_a
    link_rings $row_b
    gate_bus $bus_ib {MN4a MN1a MN0a MN3a MN4b MN4c MN3b MN0b MN1b MN4d}

    # NMOS cascodes on VBNC, kick devices on KN and IB at the right
    set bus_c 20.29
    row [expr {$x0 + 14.0}] $cy_c up 0.6 {
        {MNB n 1 2 1}
        {MN0c n 4 0.5 1}
        {MN1c n 4 0.5 4}
        {MN4e n 4 0.5 15}
    }
    set end_c [row 90.0 $cy_c up 0.6 {
        {MNKP n 0.5 0.45 1}
        {MNKV n 0.5 0.45 1}
        {MNKI n 0.5 0.45 1}
        {MNK n 0.8 1 1}
        {MNKN n 4 1 2}
    }]
    row 46.0 $cy_c up 0.6 {
        {MNBL n 4 0.5 5}
        {MNBF n 4 0.5 5}
        {MNBS n 1 2 1}
    }
    tie_source MNB
    foreach name {MNBS MNKP MNK MNKN} {tie_source $name}
    link_rings {MNB MN0c MN1c MN4e MNBL MNBF MNBS}
    link_rings {MNKP MNKV MNKI MNK MNKN}
    gate_bus $bus_c {MNB}
    gate_bus $bus_c {MN0c MN1c MN4e}
    gate_bus $bus_c {MNBL MNBF}
    gate_bus $bus_c {MNBS}
    gate_bus $bus_c {MNKP MNKV MNKI}
    gate_bus $bus_c {MNK MNKN}
    set right [expr {max($end_a, $end_b, $end_c) + 2.0}]

    # VSS rail and ring straps
    rect metal1 0 0 $right 0.85
    rect metal2 0 0 $right 1.4
    foreach x [list 1.0 [expr {$right - 1.0}]] {
        rect metal1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$cy_c + 0.2}]
    }
    foreach {first last} {DA1 DA2 DB1 DB2} {
        set y [get $first cy]
        rect metal1 0.7 [expr {$y - 0.2}] [expr {[get $first left] + 0.3}] [expr {$y + 0.2}]
        rect metal1 [expr {[get $last right] - 0.3}] [expr {$y - 0.2}] [expr {$right - 0.7}] [expr {$y + 0.2}]
    }
    rect metal1 0.7 [expr {$cy_c - 0.2}] [expr {[get MNB left] + 0.3}] [expr {$cy_c + 0.2}]
    rect metal1 [expr {[get MNBS right] - 0.3}] [expr {$cy_c - 0.2}] [expr {[get MNKP left] + 0.3}] [expr {$cy_c + 0.2}]
    rect metal1 [expr {[get MNKN right] - 0.3}] [expr {$cy_c - 0.2}] [expr {$right - 0.7}] [expr {$cy_c + 0.2}]

    # NMOS follower MNF in its isolbox, two rows facing each other on the source bar NS
    set iso_x $x0
    set iso_y 22.0
    set iso_w 16.12
    set iso_h 17.16
    isolbox $iso_x $iso_y $iso_w $iso_h
    set cy_f1 26.99
    set cy_f2 34.17
    mos MNF1 n 5 0.75 10 [expr {$iso_x + 1.75}] $cy_f1 down
    mos MNF2 n 5 0.75 10 [expr {$iso_x + 1.75}] $cy_f2 up
    tie_source MNF1
    tie_source MNF2
    rect metal2 [expr {[get MNF1 cx] - [get MNF1 gx] - 0.11}] [get MNF1 source_y] \
        [expr {[get MNF1 cx] + [get MNF1 gx] + 0.11}] [get MNF2 source_y]
    set bus_in_low [expr {$cy_f1 - 3.89}]
    set bus_in_high [expr {$cy_f2 + 3.89}]
    gate_bus $bus_in_low {MNF1}
    gate_bus $bus_in_high {MNF2}

    # PMOS follower MPF in its own n-well (OUT), 2 x 2 blocks around the source bar OUT
    set mpf_x [expr {$iso_x + $iso_w + 2.6}]
    row $mpf_x $cy_f1 down 0.6 {
        {MPF1 p 5 0.6 28}
        {MPF2 p 5 0.6 28}
    }
    row $mpf_x $cy_f2 up 0.6 {
        {MPF3 p 5 0.6 28}
        {MPF4 p 5 0.6 28}
    }
    foreach name {MPF1 MPF2 MPF3 MPF4} {tie_source $name}
    link_rings {MPF1 MPF2}
    link_rings {MPF3 MPF4}
    rect metal2 [expr {[get MPF1 cx] - [get MPF1 gx] - 0.11}] [get MPF1 source_y] \
        [expr {[get MPF2 cx] + [get MPF2 gx] + 0.11}] [get MPF3 source_y]
    gate_bus $bus_in_low {MPF1 MPF2}
    gate_bus $bus_in_high {MPF3 MPF4}

    # VBPC buffer right of MPF, in an n-well of its own at VDD: the follower MPBF under its level
    # diode MPBL and its source MPBS
    set cy_g1 $cy_f1
    set cy_g2 [expr {$cy_f2 + 0.5}]
    mos MPBF p 5 0.5 16 83.0 $cy_g1 down
    row 83.0 $cy_g2 up 0.6 {
        {MPBL p 5 0.5 4}
        {MPBS p 5 2 2}
    }
    tie_source MPBS
    link_rings {MPBL MPBS}
    foreach {last y} [list MPBF $cy_g1 MPBS $cy_g2] {
        rect metal1 [expr {[get $last right] - 0.3}] [expr {$y - 0.2}] [expr {$right - 0.7}] [expr {$y + 0.2}]
    }
    rect nwell [expr {[get MPBF left] - 0.62}] $cy_g1 [expr {[get MPBF right] + 0.62}] $cy_g2
    set bus_g1 [expr {$cy_g1 - 3.89}]
    set bus_g2 [expr {$cy_g2 + 3.89}]
    gate_bus $bus_g1 {MPBF}
    gate_bus $bus_g2 {MPBL}
    gate_bus $bus_g2 {MPBS}

    # PMOS mirror row on VGP and cascode row on VBPC, each cascode under its mirror
    set cy_d 45.5
    set cy_e 53.28
    set bus_vbpc [expr {$cy_d - 3.89}]
    set bus_vgp [expr {$cy_e - 3.89}]
    row $x0 $cy_e down 0.6 {
        {DE1 p 5 1 1 1}
        {MP4a p 5 1 28}
        {MP1 p 5 1 8}
        {MP4b p 5 1 28}
        {DE2 p 5 1 1 1}
        {MPKS p 2.2 1 1}
    }
    set row_e {DE1 MP4a MP1 MP4b DE2 MPKS}
    foreach name $row_e {tie_source $name}
    link_rings $row_e
    gate_bus $bus_vgp {MP4a MP1 MP4b MPKS}

    mos MP4ca p 5 0.5 14 [expr {[get MP4a cx] - 6.82}] $cy_d down
    mos MP1c p 5 0.5 4 [expr {[get MP1 cx] - 2.42}] $cy_d down
    mos MP4cb p 5 0.5 14 [expr {[get MP4b cx] - 6.82}] $cy_d down
    row [expr {[get MP4cb right] + 0.6}] $cy_d down 0.6 {
        {MPB p 2.5 2 1}
        {MP2 p 2.5 2 1}
    }
    # MPK gate under the drain of MPKS, so that KS is one straight riser
    set mpk_x [expr {[lindex [get MPKS drains] 0] - 0.44 - 0.66}]
    mos MPK p 1.5 0.5 1 $mpk_x $cy_d down
    set row_d {MP4ca MP1c MP4cb MPB MP2 MPK}
    tie_source MPB
    tie_source MP2
    link_rings $row_d
    gate_bus $bus_vbpc {MP4ca MP1c MP4cb}
    gate_bus $bus_vbpc {MPB MP2}
    gate_bus $bus_vbpc {MPK}

    # One n-well over both rows, so that no notch is left between them
    rect nwell [expr {[get DE1 left] - 0.62}] $cy_d [expr {[get MPK right] + 0.62}] $cy_e

    # Cascode sources p4 and p1 straight up to the mirror drains on metal2
    foreach {mirror cascode} {MP4a MP4ca MP1 MP1c MP4b MP4cb} {
        foreach x [lrange [get $cascode sources] 1 end-1] {
            rect metal2 [expr {$x - 0.15}] [get $cascode source_y] [expr {$x + 0.15}] [get $mirror drain_y]
        }
    }

    # VDD rail and ring straps
    set top [expr {$cy_e + 3.24 + 1.5}]
    rect metal1 0 [expr {$cy_e + 3.09 + 0.3}] $right $top
    rect metal2 0 [expr {$cy_e + 3.24 - 0.25}] $right $top
    foreach x [list 1.0 [expr {$right - 1.0}]] {
        rect metal1 [expr {$x - 0.3}] [expr {$cy_d - 0.2}] [expr {$x + 0.3}] $top
    }
    rect metal1 [expr {$right - 1.3}] [expr {$cy_g1 - 0.2}] [expr {$right - 0.7}] $cy_d
    foreach {first last} {DE1 MPKS MP4ca MPK} {
        set y [get $first cy]
        rect metal1 0.7 [expr {$y - 0.2}] [expr {[get $first left] + 0.3}] [expr {$y + 0.2}]
        rect metal1 [expr {[get $last right] - 0.3}] [expr {$y - 0.2}] [expr {$right - 0.7}] [expr {$y + 0.2}]
    }

    # Start-up capacitor CK: bottom plate KN, top plate VDD
    set ck_x 110.0
    set ck_y 26.0
    box $ck_x $ck_y $ck_x $ck_y
    magic::gencell sg13g2::cap_cmim XCK w 3 l 3

    # Trunks on metal4, risers on metal3
    set t_n4 8.4
    set t_n1 9.4
    set t_n0 10.4
    set t_ib 11.4
    set t_vbpc 12.4
    set t_vbnc 13.4
    set t_vbnr 14.4
    set t_vbpr 15.4
    set t_vbpl 16.4
    set t_vbnl 17.4
    set t_kn 18.4
    set t_ks 19.4
    set t_vgp 21.2
    set t_vss 22.6
    set t_ns 30.58
    set t_vdd 40.2
    set t_vgp_top $cy_d

    # IB: reference cascode drain, gate bus, kick source, port at the left edge
    set xs {0.3}
    lappend xs [bar_to IB MN0c drain 0 $t_ib]
    lappend xs [bar_to IB MNKI source 0 $t_ib]
    set x [gap MN1a MN0a]
    bus_to IB $x $bus_ib $t_ib
    lappend xs $x
    set x [gap MNK MNKN]
    bus_to IB $x $bus_c $t_ib
    lappend xs $x
    trunk 0.3 [tcl::mathfunc::max {*}$xs] $t_ib

    # n4, n1, n0 between the mirrors and their cascodes
    set xs {}
    lappend xs [bar_to n4 MN4a drain free $t_n4] [bar_to n4 MN4b drain free $t_n4]
    lappend xs [bar_to n4 MN4c drain free $t_n4] [bar_to n4 MN4d drain free $t_n4]
    lappend xs [bar_to n4 MN4e source free $t_n4]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_n4
    set xs {}
    lappend xs [bar_to n1 MN1a drain free $t_n1] [bar_to n1 MN1b drain free $t_n1]
    lappend xs [bar_to n1 MN1c source free $t_n1]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_n1
    set xs {}
    lappend xs [bar_to n0 MN0a drain free $t_n0] [bar_to n0 MN0b drain free $t_n0]
    lappend xs [bar_to n0 MN0c source free $t_n0]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_n0

    # VBPR: diode MPB with the MPB/MP2 gate bus, MPBS gate bus, level diode MPBL's source
    set xs {}
    lassign [at MPB drain 0] x y
    stack $x $y 2 3
    stack $x $bus_vbpc 1 3
    rect metal1 $x [expr {$bus_g2 - 0.15}] [get MPBS gate_x] [expr {$bus_g2 + 0.15}]
    stack $x $bus_g2 1 3
    stack $x $t_vbpr 3 4
    riser VBPR $x $y $t_vbpr
    lappend xs $x
    lappend xs [bar_to VBPR MPBL source 1 $t_vbpr]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vbpr

    # VBPL: diode MPBL with the follower's gate bus in one riser, down to MN3's drains
    set xs {}
    lassign [at MPBL drain 0] x y
    rect metal1 [expr {[get MPBL gate_x] - 0.15}] [expr {$bus_g2 - 0.2}] [expr {$x + 0.2}] [expr {$bus_g2 + 0.2}]
    rect metal1 [expr {[get MPBF gate_x] - 0.15}] [expr {$bus_g1 - 0.2}] [expr {$x + 0.2}] [expr {$bus_g1 + 0.2}]
    stack $x $y 2 3
    stack $x $bus_g2 1 3
    stack $x $bus_g1 1 3
    stack $x $t_vbpl 3 4
    riser VBPL $x $bus_g2 $t_vbpl
    lappend xs $x
    lappend xs [bar_to VBPL MN3a drain free $t_vbpl] [bar_to VBPL MN3b drain free $t_vbpl]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vbpl

    # VBPC: MPBS drain onto the follower's source bar, MNKP drain, the cascode gate bus
    set xs {}
    lassign [at MPBS drain 0] x y
    stack $x $y 2 3
    stack $x [get MPBF source_y] 2 3
    stack $x $t_vbpc 3 4
    riser VBPC $x $y $t_vbpc
    lappend xs $x
    lappend xs [bar_to VBPC MNKP drain 0 $t_vbpc]
    set x 66.0
    bus_to VBPC $x $bus_vbpc $t_vbpc
    lappend xs $x
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vbpc

    # VBNR: diode MNB, sink MNBS's gate, level diode MNBL's source
    set xs {}
    lassign [at MNB drain 0] x y
    rect metal1 [get MNB gate_x] [expr {$bus_c - 0.15}] [expr {$x + 0.2}] [expr {$bus_c + 0.15}]
    stack $x $y 2 3
    stack $x $bus_c 1 3
    stack $x $t_vbnr 3 4
    riser VBNR $x $bus_c $t_vbnr
    lappend xs $x
    set x [get MNBS gate_x]
    bus_to VBNR $x $bus_c $t_vbnr
    lappend xs $x
    lappend xs [bar_to VBNR MNBL source free $t_vbnr]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vbnr

    # VBNL: MP2 drain, diode MNBL with the follower's gate bus
    set xs {}
    lassign [at MNBL drain 0] x y
    rect metal1 [expr {[get MNBL gate_x] - 0.15}] [expr {$bus_c - 0.2}] [expr {$x + 0.2}] [expr {$bus_c + 0.2}]
    stack $x $y 2 3
    stack $x $bus_c 1 3
    stack $x $t_vbnl 3 4
    riser VBNL $x $bus_c $t_vbnl
    lappend xs $x
    lappend xs [bar_to VBNL MP2 drain 0 $t_vbnl]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vbnl

    # VBNC: cascode gate bus, follower source, sink drain, MNKV source
    set xs {}
    set x [gap MN1c MN4e]
    bus_to VBNC $x $bus_c $t_vbnc
    lappend xs $x
    lappend xs [bar_to VBNC MNBF source free $t_vbnc] [bar_to VBNC MNBS drain 0 $t_vbnc]
    lappend xs [bar_to VBNC MNKV source 0 $t_vbnc]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vbnc

    # KN: MNKN drain, kick gate bus, bottom plate of CK
    set xs {}
    lappend xs [bar_to KN MNKN drain 0 $t_kn]
    set x [gap MNKV MNKI]
    bus_to KN $x $bus_c $t_kn
    lappend xs $x
    set x [expr {$ck_x - 1.0}]
    rect metal5 $x [expr {$ck_y + 1.0}] [expr {$ck_x + 0.5}] [expr {$ck_y + 3.2}]
    stack $x [expr {$ck_y + 2.1}] 3 5
    riser KN $x $t_kn [expr {$ck_y + 2.1}]
    stack $x $t_kn 3 4
    lappend xs $x
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_kn

    # KS: MNK drain, MPK gate and MPKS drain, the last two in one riser
    set xs {}
    lappend xs [bar_to KS MNK drain 0 $t_ks]
    lassign [at MPKS drain 0] x y
    stack $x $y 2 3
    stack $x $bus_vbpc 1 3
    stack $x $t_ks 3 4
    riser KS $x $y $t_ks
    lappend xs $x
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_ks

    # VGP: MN1c drain, MP1c drain, MPK source and the mirror gate bus
    set xs {}
    lappend xs [bar_to VGP MN1c drain 1 $t_vgp]
    set x [expr {[get MPK right] + 1.2}]
    stack $x $t_vgp_top 3 4
    stack $x $t_vgp 3 4
    riser VGP $x $t_vgp_top $t_vgp
    lappend xs $x
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vgp
    set xs [list $x]
    lappend xs [bar_to VGP MP1c drain 1 $t_vgp_top]
    set x [expr {[get MPK cx] - [get MPK gx] + 0.15}]
    drop VGP $x [get MPK source_y] $t_vgp_top
    lappend xs $x
    set x [gap MP4a MP1]
    bus_to VGP $x $bus_vgp $t_vgp_top
    lappend xs $x
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vgp_top

    # NS: sink cascode drain, follower sources, PMOS follower gate buses
    set xs {}
    lappend xs [bar_to NS MN4e drain 3 $t_ns]
    lassign [at MNF1 source 3] x y
    drop NS $x $t_ns $t_ns
    lappend xs $x
    set x [gap MPF1 MPF2]
    stack $x $bus_in_low 1 3
    stack $x $bus_in_high 1 3
    stack $x $t_ns 3 4
    riser NS $x $bus_in_low $bus_in_high
    lappend xs $x
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_ns

    # OUT: follower sources up to the top edge over the MP4 cascode drains
    lassign [at MP4ca drain 3] x_out y
    stack $x_out $y 2 3
    stack $x_out $t_ns 2 3
    riser OUT $x_out $t_ns [expr {$top - 0.2}]
    lassign [at MP4cb drain 1] x y
    stack $x $y 2 3
    stack $x $t_ns 2 3
    riser OUT $x $t_ns $y

    # p4 joins the two halves of MP4
    set t_p4 [expr {$cy_d + 1.5}]
    set xs {}
    lappend xs [bar_to p4 MP4ca source 1 $t_p4] [bar_to p4 MP4cb source end-1 $t_p4]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_p4

    # IN: both follower gate buses up to the top edge
    set x_in [get MNF1 gate_x]
    stack $x_in $bus_in_low 1 3
    stack $x_in $bus_in_high 1 3
    riser IN $x_in $bus_in_low [expr {$top - 0.2}]

    # VSS: PMOS follower drains, MPK drain, down to the rail at the right edge
    set xs {}
    foreach {low high} {MPF1 MPF3 MPF2 MPF4} {
        lassign [at $low drain 10] x y
        stack $x $y 2 3
        stack $x [get $high drain_y] 2 3
        stack $x $t_vss 3 4
        riser VSS $x $t_vss [get $high drain_y]
        lappend xs $x
    }
    set x [expr {[get MPK cx] + [get MPK gx] - 0.15}]
    drop VSS $x [get MPK drain_y] $t_vss
    lappend xs $x
    set x [expr {$right - 2.0}]
    stack $x 0.7 2 3
    stack $x $t_vss 3 4
    riser VSS $x 0.7 $t_vss
    lappend xs $x [bar_to VSS MPBF drain free $t_vss]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vss

    # VDD: follower drains, isolbox ring, kick drains, CK top plate, up to the rail at the left edge
    set xs {}
    lassign [at MNF1 drain end] x y
    stack $x $y 2 3
    stack $x [get MNF2 drain_y] 2 3
    stack $x $t_vdd 3 4
    riser VDD $x $y $t_vdd
    lappend xs $x
    set x [expr {$iso_x + 0.525}]
    stack $x 30.0 1 3
    stack $x $t_vdd 3 4
    riser VDD $x 30.0 $t_vdd
    lappend xs $x
    lappend xs [bar_to VDD MNKV drain 0 $t_vdd] [bar_to VDD MNKI drain 0 $t_vdd]
    set x [expr {$ck_x + 2.1}]
    rect metal6 [expr {$x - 0.9}] [expr {$ck_y + 2.1}] [expr {$x + 0.9}] [expr {$t_vdd + 0.9}]
    rect metal5 [expr {$x - 0.6}] [expr {$t_vdd - 0.6}] [expr {$x + 0.6}] [expr {$t_vdd + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$t_vdd - 0.31}] [expr {$x + 0.31}] [expr {$t_vdd + 0.31}]
    stack $x $t_vdd 4 5
    lappend xs $x
    set x 0.3
    stack $x [expr {$top - 0.7}] 2 3
    stack $x $t_vdd 3 4
    riser VDD $x $t_vdd [expr {$top - 0.7}]
    lappend xs $x [bar_to VDD MNBF drain free $t_vdd]
    trunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t_vdd

    # Ports, in the order of the schematic
    label_port VDD metal2 [expr {$right / 2.0}] [expr {$top - 0.5}]
    label_port VSS metal2 [expr {$right / 2.0}] 0.5
    label_port IN metal3 $x_in [expr {$top - 0.2}]
    label_port OUT metal3 $x_out [expr {$top - 0.2}]
    stack 0.3 $t_ib 3 4
    rect metal3 0 [expr {$t_ib - 0.2}] 0.5 [expr {$t_ib + 0.2}]
    label_port IB metal3 0.2 $t_ib
}

proc draw_ugb_buf {} {
    namespace eval ugb {
        variable m3 {}
        array unset dev
    }
    ugb::draw
}
