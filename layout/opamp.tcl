# COORDINATES
# Positions are in um and go to Magic in internal units (5 nm). Magic stays in internal units
# throughout, because the generators draw broken devices while it is in micron units.
proc opamp_i {um} {
    return [expr {int(round($um * 200.0))}]
}

proc opamp_rect {layer x1 y1 x2 y2} {
    box values [opamp_i [expr {min($x1, $x2)}]] [opamp_i [expr {min($y1, $y2)}]] \
        [opamp_i [expr {max($x1, $x2)}]] [opamp_i [expr {max($y1, $y2)}]]
    paint $layer
}

proc opamp_pad {layer x y width height} {
    opamp_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# VIAS
# A via1 tile needs 0.03 um more metal1 in one direction, so the metal1 pad is given per use.
proc opamp_via1 {x y m1width m1height} {
    opamp_pad metal1 $x $y $m1width $m1height
    opamp_pad metal2 $x $y 0.32 0.32
    opamp_pad via1 $x $y 0.26 0.26
}

proc opamp_via2 {x y} {
    opamp_pad metal2 $x $y 0.4 0.4
    opamp_pad metal3 $x $y 0.4 0.4
    opamp_pad via2 $x $y 0.28 0.28
}

proc opamp_via3 {x y} {
    opamp_pad metal3 $x $y 0.4 0.4
    opamp_pad metal4 $x $y 0.4 0.4
    opamp_pad via3 $x $y 0.32 0.32
}

proc opamp_m3 {x y1 y2} {
    opamp_rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc opamp_m2 {y x1 x2} {
    opamp_rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# DEVICES
# Metal1 stays inside the devices, metal2 runs in x (buses and gate bars), metal3 in y, and
# metal4 only reaches the Miller capacitor. Tracks give each net's bus offset from the device
# centre. The generator puts gate pads 0.32 um (pfet) or 0.275 um (nfet) beyond the diffusion
# and the guard ring 0.57 um beyond the outer strips and 0.83 um (pfet) or 0.785 um (nfet)
# beyond the diffusion. The ring gets metal1 on its sides only, because metal1 on all four
# sides leaves slivers and crowded mcon at the corners.
proc opamp_device {name type w l nf cx cy tracks} {
    global opamp_geo
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 1 viagl 100 viagr 100]
    getcell $cell child 0 0 parent [opamp_i $cx] [opamp_i $cy]
    identify $name

    set pitch [expr {$l + 0.29}]
    set padoffset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set guardoffset [expr {$type eq "pfet" ? 0.83 : 0.785}]
    set opamp_geo($name,l) $l
    set opamp_geo($name,nf) $nf
    set opamp_geo($name,pitch) $pitch
    set opamp_geo($name,cx) $cx
    set opamp_geo($name,cy) $cy
    set opamp_geo($name,tracks) $tracks
    set opamp_geo($name,top) [expr {$cy + $w / 2.0 + $padoffset}]
    set opamp_geo($name,bottom) [expr {$cy - $w / 2.0 - $padoffset}]
    set opamp_geo($name,gx) [expr {$nf * $pitch / 2.0 + 0.57}]
    set opamp_geo($name,gy) [expr {$w / 2.0 + $guardoffset}]
}

proc opamp_strip_x {name j} {
    global opamp_geo
    return [expr {$opamp_geo($name,cx) + ($j - $opamp_geo($name,nf) / 2.0) * $opamp_geo($name,pitch)}]
}

proc opamp_gate_x {name i} {
    global opamp_geo
    return [expr {$opamp_geo($name,cx) + ($i - ($opamp_geo($name,nf) - 1) / 2.0) * $opamp_geo($name,pitch)}]
}

# A net may have more than one track. Strips and rings reach all of them, and a trunk drops onto
# all of them.
proc opamp_tracks {name net} {
    global opamp_geo
    set ys {}
    foreach offset [dict get $opamp_geo($name,tracks) $net] {
        lappend ys [expr {$opamp_geo($name,cy) + $offset}]
    }
    return $ys
}

proc opamp_track {name net} {
    return [lindex [opamp_tracks $name $net] 0]
}

# Buses and gate bars are drawn last, once every via on them is known.
proc opamp_reach {key y x} {
    global opamp_bus
    if {[info exists opamp_bus($key)]} {
        lassign $opamp_bus($key) - x1 x2
        set opamp_bus($key) [list $y [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set opamp_bus($key) [list $y $x $x]
    }
}

# one net a strip, left to right
proc opamp_strips {name nets} {
    set j 0
    foreach net $nets {
        set x [opamp_strip_x $name $j]
        foreach y [opamp_tracks $name $net] {
            opamp_via1 $x $y 0.26 0.32
            opamp_reach "$name $net $y" $y $x
        }
        incr j
    }
}

# guard ring sides onto a bus
proc opamp_guard {name net} {
    global opamp_geo
    foreach y [opamp_tracks $name $net] {
        foreach side {-1 1} {
            set x [expr {$opamp_geo($name,cx) + $side * $opamp_geo($name,gx)}]
            opamp_via1 $x $y 0.26 0.32
            opamp_reach "$name $net $y" $y $x
        }
    }
}

# gate pads onto a bar
proc opamp_gates {name side net indices} {
    global opamp_geo
    set y $opamp_geo($name,$side)
    foreach i $indices {
        set x [opamp_gate_x $name $i]
        opamp_via1 $x $y [expr {$opamp_geo($name,l) - 0.04}] 0.26
        opamp_reach "$name $side $net" $y $x
    }
}

# dummy gate onto the bus of its net, from the pad on the side nearer that bus
proc opamp_dummy {name side net i} {
    global opamp_geo
    set x [opamp_gate_x $name $i]
    set y $opamp_geo($name,$side)
    opamp_via1 $x $y [expr {$opamp_geo($name,l) - 0.04}] 0.26
    opamp_rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [opamp_track $name $net]
}

# CROSS-COUPLED ROWS
# A row is a dummy, a sequence of two-finger groups and a dummy. Each letter of the pattern is a
# group of device A or B, which shares its drain strip between its two fingers, so every source
# strip sits between two groups. Drains and sources reach their buses through the strips, the
# gates of A reach the top bar and those of B the bottom bar, whatever the order of the groups.
proc opamp_row {name pattern source drains gates dummy} {
    lassign $drains drain_a drain_b
    lassign $gates gate_a gate_b
    lassign $dummy dummy_side dummy_net
    set strips [list $dummy_net $source]
    set fingers_a {}
    set fingers_b {}
    set finger 1
    foreach group $pattern {
        switch -- $group {
            A {lappend strips $drain_a $source; lappend fingers_a $finger [expr {$finger + 1}]}
            B {lappend strips $drain_b $source; lappend fingers_b $finger [expr {$finger + 1}]}
            default {error "opamp_row: group '$group' is neither A nor B"}
        }
        incr finger 2
    }
    lappend strips $dummy_net
    opamp_strips $name $strips
    opamp_gates $name top $gate_a $fingers_a
    opamp_gates $name bottom $gate_b $fingers_b
    opamp_dummy $name $dummy_side $dummy_net 0
    opamp_dummy $name $dummy_side $dummy_net $finger
}

# via2 from a bus or bar to a trunk, on every track of the net
proc opamp_drop {name what x} {
    global opamp_geo
    if {[llength $what] == 2} {
        lassign $what side net
        set ys [list $opamp_geo($name,$side)]
        opamp_reach "$name $side $net" [lindex $ys 0] $x
    } else {
        set ys [opamp_tracks $name $what]
        foreach y $ys {opamp_reach "$name $what $y" $y $x}
    }
    foreach y $ys {opamp_via2 $x $y}
    return $ys
}

# metal3 trunk through buses and plain wire ends
proc opamp_trunk {x drops {extra {}}} {
    set ys $extra
    foreach {name what} $drops {
        lappend ys {*}[opamp_drop $name $what $x]
    }
    opamp_m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

proc opamp_buses {} {
    global opamp_bus
    foreach key [array names opamp_bus] {
        lassign $opamp_bus($key) y x1 x2
        opamp_rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.2}] [expr {$x2 + 0.16}] [expr {$y + 0.2}]
    }
}

# ISOLATED P-WELL
# The deep n-well box keeps 1.5 um from the device's tap ring, so the inner edge of the
# generated n-well ring stays 0.47 um clear of it. The top side of the ring is tied to vdd
# through mcon, metal1 and a via1 above the device centre.
proc opamp_isolate {name} {
    global opamp_geo
    set cx $opamp_geo($name,cx)
    set cy $opamp_geo($name,cy)
    set hx [expr {$opamp_geo($name,gx) + 0.085 + 1.5}]
    set hy [expr {$opamp_geo($name,gy) + 0.085 + 1.5}]
    box values [opamp_i [expr {$cx - $hx}]] [opamp_i [expr {$cy - $hy}]] \
        [opamp_i [expr {$cx + $hx}]] [opamp_i [expr {$cy + $hy}]]
    sky130::deep_nwell_draw

    set ring [expr {$cy + $hy + 0.03}]
    opamp_rect metal1 [expr {$cx - $hx}] [expr {$ring - 0.115}] [expr {$cx + $hx}] [expr {$ring + 0.115}]
    opamp_rect mcon [expr {$cx - $hx + 0.3}] [expr {$ring - 0.085}] [expr {$cx + $hx - 0.3}] [expr {$ring + 0.085}]
    opamp_via1 $cx $ring 0.32 0.26
    return $ring
}

proc opamp_label {name layer x y {port 0}} {
    opamp_pad $layer $x $y 0.2 0.2
    label $name FreeSans 40 0 0 0 c $layer
    if {$port > 0} {
        port make $port
    }
}

proc draw_opamp {} {
    global opamp_geo opamp_bus
    array unset opamp_geo
    array unset opamp_bus

    load opamp
    units internal
    snap internal

    # Clear the cell, because load reads any opamp.mag already in the folder.
    box values -100000 -100000 100000 100000
    select area
    delete
    erase labels
    box values 0 0 0 0

    # BIAS MIRROR ROW
    # Every gate in the row is ib, so one bar on the top pads serves all four.
    set row {vdd -2.2 ib 1.0 tail 1.0 nullgate 1.0 out 1.0}
    opamp_device XMPb pfet 6 0.6 3 0 0 $row
    opamp_device XMPr pfet 6 0.6 3 4.61 0 $row
    opamp_device XMPt pfet 6 0.6 18 15.895 0 $row
    opamp_device XMP7 pfet 6 0.6 45 45.87 0 $row
    foreach {name drain} {XMPb ib XMPr nullgate XMPt tail XMP7 out} {
        set nets {}
        for {set j 0} {$j <= $opamp_geo($name,nf)} {incr j} {
            lappend nets [expr {$j % 2 ? $drain : "vdd"}]
        }
        opamp_strips $name $nets
        opamp_guard $name vdd
        set gates {}
        for {set i 0} {$i < $opamp_geo($name,nf)} {incr i} {lappend gates $i}
        opamp_gates $name top ib $gates
    }
    set right [expr {45.87 + $opamp_geo(XMP7,gx)}]
    opamp_reach "XMPb vdd -2.2" -2.2 $right
    opamp_rect metal2 [opamp_gate_x XMPb 0] 3.12 [opamp_gate_x XMP7 44] 3.52

    # INPUT PAIR
    # Two rows under the tail source. Groups of XM1 (A) and XM2 (B) run A B B A A B over
    # B A A B B A, so both devices share one centroid. Each row ends in a dummy with its strips
    # and gate on tail. A tail track on either side of the drain tracks gives the inp bar (top)
    # and the inn bar (bottom) the same neighbour.
    set pair {tail {1.5 -1.5} first 0.5 mirror -0.5}
    opamp_device XMpair1 pfet 4 0.5 14 15.895 -9.0 $pair
    opamp_device XMpair2 pfet 4 0.5 14 15.895 -15.46 $pair
    opamp_row XMpair1 {A B B A A B} tail {first mirror} {inp inn} {top tail}
    opamp_row XMpair2 {B A A B B A} tail {first mirror} {inp inn} {top tail}
    opamp_guard XMpair1 tail
    opamp_guard XMpair2 tail

    # NMOS MIRROR
    # XM3 (A, diode) and XM4 (B) crossed as A B over B A. The end dummies' gates are on vss, so
    # each dummy is a real device with one strip on the neighbouring finger's drain.
    set mirror {first 1.5 mirror 0.5 vss -1.5}
    opamp_device XMmirror1 nfet 4 4 4 15.895 -22.8 $mirror
    opamp_device XMmirror2 nfet 4 4 4 15.895 -29.17 $mirror
    opamp_strips XMmirror1 {vss mirror vss first vss}
    opamp_strips XMmirror2 {vss first vss mirror vss}
    foreach name {XMmirror1 XMmirror2} {
        opamp_guard $name vss
        opamp_gates $name top mirror {1 2}
        opamp_dummy $name bottom vss 0
        opamp_dummy $name bottom vss 3
    }

    # SECOND STAGE AND REPLICA
    opamp_device XM6 nfet 10 0.6 18 32.5 -12.5 {out 3.5 vss -3.5}
    set nets {}
    for {set j 0} {$j <= 18} {incr j} {lappend nets [expr {$j % 2 ? "out" : "vss"}]}
    opamp_strips XM6 $nets
    opamp_guard XM6 vss
    set gates {}
    for {set i 0} {$i < 18} {incr i} {lappend gates $i}
    opamp_gates XM6 bottom first $gates

    opamp_device XM6r nfet 12 0.6 1 2.5 -12.0 {replica 2.0 vss -3.0}
    opamp_strips XM6r {vss replica}
    opamp_guard XM6r vss
    opamp_gates XM6r bottom replica {0}

    # NULLING DEVICE AND ITS REPLICA
    opamp_device XMz nfet 6 0.5 4 32.5 -25.67 {comp 1.0 first -2.0}
    opamp_strips XMz {first comp first comp first}
    opamp_guard XMz first
    opamp_gates XMz bottom nullgate {0 1 2 3}

    opamp_device XMzr nfet 3 0.5 1 1.5 -28.0 {replica 0.6 nullgate -0.6}
    opamp_strips XMzr {replica nullgate}
    opamp_guard XMzr replica
    opamp_gates XMzr bottom nullgate {0}

    # DEEP N-WELLS
    # One call for each device, so the nulling device's well stands on its own line.
    set ring_z [opamp_isolate XMz]
    set ring_zr [opamp_isolate XMzr]

    # MILLER CAPACITOR
    # The top plate's contact is a strip along the west edge (ccov +4), so metal4 covers about
    # 4% of the plate. A full metal4 cover is extracted as metal4 over the metal3 bottom plate,
    # which would add a coupling from comp to out beside the MIM device itself.
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27 ccov +4]
    getcell $cell child 0 0 parent [opamp_i 57.5] [opamp_i -20.0]
    identify XCc

    # N-WELLS
    # The bias row shares one n-well on vdd. The pair has its own on tail, 1.8 um below it, so
    # no diffusion at vdd sits in a well that follows the tail.
    opamp_rect nwell [expr {-$opamp_geo(XMPb,gx) - 0.265}] -4.095 [expr {$right + 0.265}] 4.095
    set pairx [expr {$opamp_geo(XMpair1,gx) + 0.265}]
    opamp_rect nwell [expr {15.895 - $pairx}] -18.555 [expr {15.895 + $pairx}] -5.905

    # RAILS
    set left -2.6
    set edge 71.6
    opamp_rect metal2 $left 4.8 $edge 5.6
    opamp_rect metal2 $left -36.9 $edge -36.1
    foreach x [list [opamp_strip_x XMPb 0] [opamp_strip_x XMP7 20] [opamp_strip_x XMP7 44]] {
        opamp_trunk $x {XMPb vdd} {5.2}
        opamp_via2 $x 5.2
    }
    opamp_trunk 24.48 {XM6 vss XMmirror1 vss XMmirror2 vss} {-36.5}
    opamp_via2 24.48 -36.5
    opamp_trunk [opamp_strip_x XM6 18] {XM6 vss} {-36.5}
    opamp_via2 [opamp_strip_x XM6 18] -36.5
    opamp_reach "XM6r vss [opamp_track XM6r vss]" [opamp_track XM6r vss] -1.0
    opamp_trunk -1.0 {XM6r vss} {-36.5}
    opamp_via2 -1.0 -36.5

    # VDD TO THE WELL RINGS
    opamp_trunk 32.5 {XMPb vdd} [list $ring_z]
    opamp_via2 32.5 $ring_z
    opamp_trunk 1.5 {XMPb vdd} [list $ring_zr]
    opamp_via2 1.5 $ring_zr

    # PAIR AND MIRROR TRUNKS
    # From west to east: first, inp, tail, inn, mirror, one pitch apart, so inp and inn each run
    # between tail and a drain trunk over the same length.
    opamp_trunk 0.89 {XMPb ib XMPb {top ib}}
    opamp_trunk 15.895 {XMPt tail XMpair1 tail XMpair2 tail} {-18.0}
    opamp_trunk 15.105 {XMpair1 {top inp} XMpair2 {top inp}}
    opamp_trunk 16.685 {XMpair1 {bottom inn} XMpair2 {bottom inn}}
    opamp_trunk 14.315 {XMpair1 first XMpair2 first XMmirror1 first XMmirror2 first}
    opamp_trunk 17.475 {XMpair1 mirror XMpair2 mirror XMmirror1 mirror XMmirror1 {top mirror} \
        XMmirror2 mirror XMmirror2 {top mirror}}

    # first along the mirror's lower track to the nulling device and up to the second stage
    set first_y [opamp_track XMmirror2 first]
    opamp_m2 $first_y 14.315 [expr {32.5 - $opamp_geo(XMz,gx)}]
    opamp_trunk 27.0 {XM6 {bottom first}} [list $first_y]
    opamp_via2 27.0 $first_y

    # out from both drains to the bottom plate
    opamp_trunk [opamp_strip_x XM6 17] {XMP7 out XM6 out}
    opamp_rect metal3 [opamp_strip_x XM6 17] -9.2 45.0 -8.8

    # nullgate from its source down to both nulling gates
    opamp_trunk 5.5 {XMPr nullgate} {-33.0}
    opamp_via2 5.5 -33.0
    opamp_m2 -33.0 1.5 33.0
    opamp_trunk 1.5 {XMzr nullgate XMzr {bottom nullgate}} {-33.0}
    opamp_via2 1.5 -33.0
    opamp_trunk 33.0 {XMz {bottom nullgate}} {-33.0}
    opamp_via2 33.0 -33.0

    # replica to the replica source
    opamp_trunk [opamp_strip_x XM6r 1] {XM6r replica XM6r {bottom replica} XMzr replica}

    # comp to the top plate through a narrow metal4 strap
    opamp_reach "XMz comp [opamp_track XMz comp]" [opamp_track XMz comp] 41.5
    opamp_via2 41.5 [opamp_track XMz comp]
    opamp_m3 41.5 [opamp_track XMz comp] -23.0
    opamp_via3 41.5 -23.0
    opamp_rect metal4 41.3 -23.2 45.0 -22.8

    opamp_buses

    # PORTS AND PROBED NETS
    opamp_label vdd metal2 0.0 5.2 1
    opamp_label vss metal2 0.0 -36.5 2
    opamp_label inp metal3 15.105 -10.0 3
    opamp_label inn metal3 16.685 -14.0 4
    opamp_label out metal3 [opamp_strip_x XM6 17] -4.0 5
    opamp_label ib metal3 0.89 2.2 6
    opamp_label tail metal3 15.895 -3.5
    opamp_label first metal3 14.315 -19.0
    opamp_label mirror metal3 17.475 -19.0
    opamp_label nullgate metal3 5.5 -20.0
    opamp_label replica metal3 [opamp_strip_x XM6r 1] -22.0
    opamp_label comp metal4 43.0 -23.0

    select top cell
}
