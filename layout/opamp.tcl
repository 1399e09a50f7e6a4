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

proc opamp_track {name net} {
    global opamp_geo
    return [expr {$opamp_geo($name,cy) + [dict get $opamp_geo($name,tracks) $net]}]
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
        set y [opamp_track $name $net]
        opamp_via1 $x $y 0.26 0.32
        opamp_reach "$name $net" $y $x
        incr j
    }
}

# guard ring sides onto a bus
proc opamp_guard {name net} {
    global opamp_geo
    set y [opamp_track $name $net]
    foreach side {-1 1} {
        set x [expr {$opamp_geo($name,cx) + $side * $opamp_geo($name,gx)}]
        opamp_via1 $x $y 0.26 0.32
        opamp_reach "$name $net" $y $x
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

# dummy gate onto the supply bus
proc opamp_dummy {name net i} {
    global opamp_geo
    set x [opamp_gate_x $name $i]
    set y $opamp_geo($name,bottom)
    opamp_via1 $x $y [expr {$opamp_geo($name,l) - 0.04}] 0.26
    opamp_rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [opamp_track $name $net]
}

# via2 from a bus or bar to a trunk
proc opamp_drop {name what x} {
    global opamp_geo
    if {[llength $what] == 2} {
        lassign $what side net
        set y $opamp_geo($name,$side)
        opamp_reach "$name $side $net" $y $x
    } else {
        set y [opamp_track $name $what]
        opamp_reach "$name $what" $y $x
    }
    opamp_via2 $x $y
    return $y
}

# metal3 trunk through buses and plain wire ends
proc opamp_trunk {x drops {extra {}}} {
    set ys $extra
    foreach {name what} $drops {
        lappend ys [opamp_drop $name $what $x]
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
    opamp_device XMPt pfet 6 0.6 9 11.89 0 $row
    opamp_device XMP7 pfet 6 0.6 30 31.185 0 $row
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
    opamp_reach "XMPb vdd" -2.2 [opamp_strip_x XMP7 30]
    opamp_reach "XMPb vdd" -2.2 [expr {31.185 + $opamp_geo(XMP7,gx)}]
    opamp_rect metal2 [opamp_gate_x XMPb 0] 3.12 [opamp_gate_x XMP7 29] 3.52

    # INPUT PAIR
    # Two rows under the tail source, XM1 (A) and XM2 (B) crossed as A A B B over B B A A,
    # with a dummy finger at each end of each row.
    set pair {tail 1.5 first 0.5 mirror -0.5 vdd -1.5}
    opamp_device XMpair1 pfet 4 0.5 6 11.89 -7.46 $pair
    opamp_device XMpair2 pfet 4 0.5 6 11.89 -13.92 $pair
    opamp_strips XMpair1 {vdd tail first tail mirror tail vdd}
    opamp_strips XMpair2 {vdd tail mirror tail first tail vdd}
    foreach name {XMpair1 XMpair2} {
        opamp_guard $name vdd
        opamp_dummy $name vdd 0
        opamp_dummy $name vdd 5
    }
    opamp_gates XMpair1 top inp {1 2}
    opamp_gates XMpair1 top inn {3 4}
    opamp_gates XMpair2 top inn {1 2}
    opamp_gates XMpair2 bottom inp {3 4}

    # NMOS MIRROR
    # XM3 (A, diode) and XM4 (B) crossed as A B over B A, with end dummies at vss.
    set mirror {first 1.5 mirror 0.5 vss -1.5}
    opamp_device XMmirror1 nfet 4 1 4 11.89 -21.0 $mirror
    opamp_device XMmirror2 nfet 4 1 4 11.89 -27.37 $mirror
    opamp_strips XMmirror1 {vss mirror vss first vss}
    opamp_strips XMmirror2 {vss first vss mirror vss}
    foreach name {XMmirror1 XMmirror2} {
        opamp_guard $name vss
        opamp_gates $name top mirror {1 2}
        opamp_dummy $name vss 0
        opamp_dummy $name vss 3
    }

    # SECOND STAGE AND REPLICA
    opamp_device XM6 nfet 10 0.6 12 1.775 -10.885 {out 3.5 vss -3.5}
    set nets {}
    for {set j 0} {$j <= 12} {incr j} {lappend nets [expr {$j % 2 ? "out" : "vss"}]}
    opamp_strips XM6 $nets
    opamp_guard XM6 vss
    opamp_gates XM6 bottom first {0 1 2 3 4 5 6 7 8 9 10 11}

    opamp_device XM6r nfet 12 0.6 1 18.5 -13.0 {replica 2.0 vss -3.0}
    opamp_strips XM6r {vss replica}
    opamp_guard XM6r vss
    opamp_gates XM6r bottom replica {0}

    # NULLING DEVICE AND ITS REPLICA
    opamp_device XMz nfet 6 0.5 2 24.0 -32.0 {comp 1.0 first -2.0}
    opamp_strips XMz {first comp first}
    opamp_guard XMz first
    opamp_gates XMz bottom nullgate {0 1}

    opamp_device XMzr nfet 3 0.5 1 35.9 -30.5 {replica 0.6 nullgate -0.6}
    opamp_strips XMzr {replica nullgate}
    opamp_guard XMzr replica
    opamp_gates XMzr bottom nullgate {0}

    # DEEP N-WELLS
    # One call for each device, so the nulling device's well stands on its own line.
    opamp_isolate XMz
    set ring [opamp_isolate XMzr]

    # MILLER CAPACITOR
    # The out trunk meets the metal3 bottom plate at its top edge. The metal4 top plate is comp.
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 19 l 19]
    getcell $cell child 0 0 parent [opamp_i 35.0] [opamp_i -14.5]
    identify XCc

    # N-WELL
    # One n-well covers the bias row and the pair, because the wells of neighbouring devices
    # would otherwise sit closer than the n-well spacing.
    opamp_rect nwell [expr {-$opamp_geo(XMPb,gx) - 0.265}] -4.095 [expr {31.185 + $opamp_geo(XMP7,gx) + 0.265}] 4.095
    opamp_rect nwell [expr {11.89 - $opamp_geo(XMpair1,gx) - 0.265}] -17.015 [expr {11.89 + $opamp_geo(XMpair1,gx) + 0.265}] -4.095

    # RAILS
    set left -4.3
    set right 45.6
    opamp_rect metal2 $left 4.8 $right 5.6
    opamp_rect metal2 $left -39.4 $right -38.6
    foreach x [list [opamp_strip_x XMPb 0] [opamp_strip_x XMP7 16] [opamp_strip_x XMP7 30]] {
        opamp_trunk $x {XMPb vdd} {5.2}
        opamp_via2 $x 5.2
    }
    foreach {x drops} [list \
        [opamp_strip_x XM6 0] {XM6 vss} \
        14.26 {XMmirror1 vss XMmirror2 vss} \
        [opamp_strip_x XM6r 0] {XM6r vss}] {
        opamp_trunk $x $drops {-39.0}
        opamp_via2 $x -39.0
    }

    # VDD TO THE PAIR AND THE WELL RINGS
    opamp_trunk 14.26 {XMPb vdd XMpair1 vdd XMpair2 vdd}
    opamp_trunk 22.0 {XMPb vdd} [list $ring]
    opamp_via2 22.0 $ring
    opamp_m2 $ring 22.0 35.9

    # SIGNAL TRUNKS
    opamp_trunk 0.89 {XMPb ib XMPb {top ib}}
    opamp_trunk 11.89 {XMPt tail XMpair1 tail XMpair2 tail}
    opamp_trunk 11.1 {XMpair1 {top inp} XMpair2 {bottom inp}}
    opamp_trunk 12.68 {XMpair1 {top inn} XMpair2 {top inn}}
    opamp_trunk 13.47 {XMpair1 mirror XMpair2 mirror XMmirror1 mirror XMmirror1 {top mirror} \
        XMmirror2 mirror XMmirror2 {top mirror}}
    opamp_trunk 10.31 {XMpair1 first XMpair2 first XMmirror1 first XMmirror2 first XMz first} {-17.6}

    # first to the second stage gate
    opamp_via2 10.31 -17.6
    opamp_m2 -17.6 7.5 10.31
    opamp_via2 7.5 -17.6
    opamp_trunk 7.5 {XM6 {bottom first}} {-17.6}

    # out from the second stage drain
    opamp_trunk 6.225 {XM6 out} {-4.6}
    opamp_via2 6.225 -4.6
    opamp_m2 -4.6 6.225 30.0
    opamp_via2 30.0 -4.6
    opamp_trunk 30.0 {XMP7 out} {-4.6 -5.6}

    # nullgate to both nulling gates
    opamp_trunk 4.9 {XMPr nullgate} {-36.5}
    opamp_via2 4.9 -36.5
    opamp_m2 -36.5 4.9 36.6
    opamp_trunk 24.0 {XMz {bottom nullgate}} {-36.5}
    opamp_via2 24.0 -36.5
    opamp_trunk 36.6 {XMzr nullgate XMzr {bottom nullgate}} {-36.5}
    opamp_via2 36.6 -36.5

    # replica to the replica source
    opamp_trunk [opamp_strip_x XM6r 1] {XM6r replica XM6r {bottom replica}} {-25.75}
    opamp_via2 [opamp_strip_x XM6r 1] -25.75
    opamp_m2 -25.75 [opamp_strip_x XM6r 1] 35.2
    opamp_trunk 35.2 {XMzr replica} {-25.75}
    opamp_via2 35.2 -25.75

    # comp to the top plate
    opamp_trunk 26.2 {XMz comp} {-29.8}
    opamp_via3 26.2 -29.8
    opamp_rect metal4 26.0 -30.0 26.4 -23.4

    opamp_buses

    # PORTS AND PROBED NETS
    opamp_label vdd metal2 0.0 5.2 1
    opamp_label vss metal2 0.0 -39.0 2
    opamp_label inp metal3 11.1 -10.0 3
    opamp_label inn metal3 12.68 -9.0 4
    opamp_label out metal3 30.0 -3.5 5
    opamp_label ib metal3 0.89 2.2 6
    opamp_label tail metal3 11.89 -2.8
    opamp_label first metal3 10.31 -16.5
    opamp_label mirror metal3 13.47 -17.0
    opamp_label nullgate metal3 4.9 -20.0
    opamp_label replica metal3 [opamp_strip_x XM6r 1] -22.0
    opamp_label comp metal4 26.2 -27.0

    select top cell
}
