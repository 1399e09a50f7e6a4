# DEVICES BY ROW
# Row 0 holds the start-up diodes, the resistor group and its trim switches, rows 1 and 2
# the other nfets and row 3 the pfets. Rows 4 to 7 hold the VREF generator, its buffer and
# the VREFA leg. A transistor is {name type W L nf source drain gate} and a resistor
# {name res L top bottom}, 1.41 um wide. A transistor pin is {net direction}, where up and
# down name the channel that it joins.
set bias_rows {
    {n {
        {XM6 nfet 0.42 4 1 {sense1 down} {sense down} {sense down}}
        {XM7 nfet 0.42 4 1 {sense2 down} {sense1 down} {sense1 down}}
        {XM8 nfet 0.42 4 1 {sense3 down} {sense2 down} {sense2 down}}
        {XM9 nfet 0.42 4 1 {vss down} {sense3 down} {sense3 down}}
        {XRD1 res 23.15 {vss} {vss}}
        {XR1 res 23.15 {degen} {main1}}
        {XR2 res 23.15 {main2} {main1}}
        {XR3 res 23.15 {main2} {main3}}
        {XR4 res 23.15 {tap3} {main3}}
        {XR5 res 40.58 {tap3} {tap2}}
        {XR6 res 19.68 {tap1} {tap2}}
        {XR7 res 9.23 {tap1} {tap0}}
        {XR8 res 4 {vss} {tap0}}
        {XRD2 res 23.15 {vss} {vss}}
        {XM11 nfet 24 0.15 8 {tap2 down} {tap3 up} {trim3_b up}}
        {XM12 nfet 24 0.15 8 {tap1 up} {tap2 down} {trim2_b up}}
        {XM13 nfet 24 0.15 8 {tap0 down} {tap1 up} {trim1_b up}}
        {XM14 nfet 24 0.15 8 {vss up} {tap0 down} {trim0_b up}}
    }}
    {n {
        {XM31 nfet 8 8 1 {vss down} {ib1_leg1 up} {sink_gate up}}
        {XM32 nfet 8 8 1 {vss down} {ib1_leg2 up} {sink_gate up}}
        {XM33 nfet 8 8 1 {vss down} {ib1_leg3 up} {sink_gate up}}
        {XM34 nfet 8 8 1 {vss down} {ib1_leg4 up} {sink_gate up}}
        {XM26 nfet 8 8 1 {vss down} {sink_gate up} {sink_gate up}}
        {XM39 nfet 8 8 1 {vss down} {ib2_leg1 up} {sink_gate up}}
        {XM40 nfet 8 8 1 {vss down} {ib2_leg2 up} {sink_gate up}}
        {XM41 nfet 8 8 1 {vss down} {ib2_leg3 up} {sink_gate up}}
        {XM42 nfet 8 8 1 {vss down} {ib2_leg4 up} {sink_gate up}}
    }}
    {n {
        {XM27 nfet 1 0.15 1 {ib1_leg1 down} {ib1 down} {vdd up}}
        {XM28 nfet 1 0.15 1 {ib1_leg2 down} {ib1 down} {narrow_b up}}
        {XM29 nfet 1 0.15 1 {ib1_leg3 down} {ib1 down} {narrow_b up}}
        {XM30 nfet 1 0.15 1 {ib1_leg4 down} {ib1 down} {narrow_b up}}
        {XM35 nfet 1 0.15 1 {ib2_leg1 down} {ib2 down} {vdd up}}
        {XM36 nfet 1 0.15 1 {ib2_leg2 down} {ib2 down} {narrow_b up}}
        {XM37 nfet 1 0.15 1 {ib2_leg3 down} {ib2 down} {narrow_b up}}
        {XM38 nfet 1 0.15 1 {ib2_leg4 down} {ib2 down} {narrow_b up}}
        {XM23 nfet 0.42 0.15 1 {vss down} {narrow_b up} {narrow up}}
        {XM15 nfet 0.42 0.15 1 {vss down} {trim3_b up} {trim3 up}}
        {XM17 nfet 0.42 0.15 1 {vss down} {trim2_b up} {trim2 up}}
        {XM19 nfet 0.42 0.15 1 {vss down} {trim1_b up} {trim1 up}}
        {XM21 nfet 0.42 0.15 1 {vss down} {trim0_b up} {trim0 up}}
        {XM1 nfet 10 4 1 {vss down} {ngate up} {ngate up}}
        {XM2 nfet 80 4 8 {degen down} {pgate up} {ngate up}}
    }}
    {p {
        {XM24 pfet 0.84 0.15 1 {vdd up} {narrow_b down} {narrow down}}
        {XM16 pfet 0.84 0.15 1 {vdd up} {trim3_b down} {trim3 down}}
        {XM18 pfet 0.84 0.15 1 {vdd up} {trim2_b down} {trim2 down}}
        {XM20 pfet 0.84 0.15 1 {vdd up} {trim1_b down} {trim1 down}}
        {XM22 pfet 0.84 0.15 1 {vdd up} {trim0_b down} {trim0 down}}
        {XM10 pfet 0.42 1 1 {vdd up} {ngate down} {sense down}}
        {XM5 pfet 0.42 15 1 {vdd up} {sense down} {pgate down}}
        {XM3 pfet 16 4 2 {vdd up} {pgate down} {pgate down}}
        {XM4 pfet 16 4 2 {vdd up} {ngate down} {pgate down}}
        {XM25 pfet 16 4 2 {vdd up} {sink_gate down} {pgate down}}
    }}
    {n {
        {XM50 nfet 32 8 4 {vss down} {vref_leg1 up} {sink_gate up}}
        {XM51 nfet 32 8 4 {vss down} {vref_leg2 up} {sink_gate up}}
        {XM52 nfet 32 8 4 {vss down} {vref_leg3 up} {sink_gate up}}
        {XM53 nfet 32 8 4 {vss down} {vref_leg4 up} {sink_gate up}}
    }}
    {n {
        {XM46 nfet 4 0.15 1 {vref_leg1 down} {vref up} {vdd up}}
        {XM47 nfet 4 0.15 1 {vref_leg2 down} {vref up} {vdd up}}
        {XM48 nfet 4 0.15 1 {vref_leg3 down} {vref up} {narrow_b up}}
        {XM49 nfet 4 0.15 1 {vref_leg4 down} {vref up} {narrow_b up}}
        {XM44 nfet 40 1 4 {vref_r down} {vref_g up} {vref_g up}}
        {XM45 nfet 40 1 4 {vref down} {vdd up} {vref_g up}}
        {XM54 nfet 40 1 4 {vref down} {vdd up} {vref_g up}}
        {XM55 nfet 40 1 4 {vref down} {vref_drain3 up} {vref_g up}}
        {XM56 nfet 40 1 4 {vref down} {vref_drain4 up} {vref_g up}}
        {XM60 nfet 40 1 4 {vrefa down} {vdd up} {vref_g up}}
    }}
    {n {
        {XR9 res 23.15 {vref_r} {ref1}}
        {XR10 res 23.15 {ref2} {ref1}}
        {XR11 res 23.15 {ref2} {ref3}}
        {XR12 res 23.15 {ref4} {ref3}}
        {XR13 res 23.15 {ref4} {vss}}
        {XM61 nfet 4 0.15 1 {vrefa_leg up} {vrefa down} {vdd up}}
        {XM62 nfet 32 8 4 {vss down} {vrefa_leg up} {sink_gate up}}
    }}
    {p {
        {XM43 pfet 64 4 8 {vdd up} {vref_g down} {pgate down}}
        {XM58 pfet 2 0.5 1 {vdd up} {vref_drain3 down} {narrow down}}
        {XM59 pfet 2 0.5 1 {vdd up} {vref_drain4 down} {narrow down}}
    }}
}

set bias_ports {vdd vss narrow trim3 trim2 trim1 trim0 ib1 ib2 vref vrefa}

# Decoupling capacitors, a row of cap_mim_m3_1 units for each net. A row is placed above
# the device rows, or right of the device row that it names and the rows above it. Every
# bottom plate is vss.
set bias_capacitors {
    {vref {XCref1 XCref2 XCref3 XCref4}}
    {vrefa {XCrefa1 XCrefa2 XCrefa3 XCrefa4}}
    {vref_g {XCgate1 XCgate2} 5}
}
set bias_capacitor_nets [lmap row $bias_capacitors {lindex $row 0}]
set bias_probes {ngate pgate sense degen sink_gate}

# Rules used by the wiring, in um
set bias_pad 0.32            ;# via1 with its metal1 and metal2 enclosure
set bias_pitch 0.5           ;# track pitch in a channel
set bias_gap 1.0             ;# between nfet or resistor cells
set bias_well_gap 1.4        ;# between pfet cells, over the n-well spacing
set bias_res_pitch 2.7       ;# resistor strips, for the rpm spacing

proc bias_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc bias_rect {layer net x1 y1 x2 y2} {
    global bias_shapes
    lappend bias_shapes [list $layer $net [bias_snap $x1] [bias_snap $y1] [bias_snap $x2] [bias_snap $y2]]
}

proc bias_via {net x y} {
    set h [expr {$::bias_pad / 2.0}]
    bias_rect via1 $net [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    bias_rect metal1 $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    bias_rect metal2 $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Outline of a device about its own centre
proc bias_size {device} {
    lassign $device name type
    if {$type eq "res"} {
        set length [lindex $device 2]
        return [list 0.905 [expr {$length / 2.0 + 2.28}]]
    }
    lassign $device name type width length fingers
    set finger [expr {$width / double($fingers)}]
    set pitch [bias_finger_pitch $length $fingers]
    set diff [expr {$fingers * $pitch / 2.0 + 0.145}]
    if {$type eq "nfet"} {
        return [list [expr {$diff + 0.635}] [expr {$finger / 2.0 + 0.995}]]
    }
    return [list [expr {$diff + 0.69}] [expr {$finger / 2.0 + 1.095}]]
}

# Short multi-finger gates get alternating poly contacts and a wider pitch
proc bias_finger_pitch {length fingers} {
    if {$fingers > 1 && $length < 0.26} {return 0.48}
    return [expr {$length + 0.29}]
}

# PIN WIRING OF ONE DEVICE
# Appends the device's own metal to bias_shapes and returns its stubs as
# {net x y direction}, each starting at a via1 at (x, y).
proc bias_device_pins {device cx cy} {
    lassign $device name type
    set stubs {}
    if {$type eq "res"} {
        lassign $device name type length top bottom
        set reach [expr {$length / 2.0 + 2.05 - 0.16}]
        bias_via $top $cx [expr {$cy + $reach}]
        bias_via $bottom $cx [expr {$cy - $reach}]
        return [list [list $top $cx [expr {$cy + $reach}] up] [list $bottom $cx [expr {$cy - $reach}] down]]
    }

    lassign $device name type width length fingers source drain gate
    set finger [expr {$width / double($fingers)}]
    set pitch [bias_finger_pitch $length $fingers]
    set interleaved [expr {$fingers > 1 && $length < 0.26}]
    set half [expr {$finger / 2.0}]
    set gate_offset [expr {$type eq "nfet" ? 0.16 : 0.205}]

    # Source and drain strips
    foreach pin [list $source $drain] first {0 1} {
        lassign $pin net direction
        set strips {}
        for {set i $first} {$i <= $fingers} {incr i 2} {
            set x [expr {$cx + ($i - $fingers / 2.0) * $pitch}]
            # Strips 0.44 um apart get their vias pushed outward to keep the pads 0.14 um apart.
            if {$pitch < 0.46} {
                set x [expr {$x + ($i == 0 ? -0.045 : 0.045)}]
            }
            lappend strips $x
        }
        set y [expr {$direction eq "up" ? $cy + $half - 0.16 : $cy - $half + 0.16}]
        foreach x $strips {bias_via $net $x $y}
        if {[llength $strips] > 1} {
            bias_rect metal2 $net [expr {[lindex $strips 0] - 0.16}] [expr {$y - 0.16}] [expr {[lindex $strips end] + 0.16}] [expr {$y + 0.16}]
        }
        set x [expr {$first == 0 ? [lindex $strips 0] : [lindex $strips end]}]
        lappend stubs [list $net $x $y $direction]
    }

    # Gate contacts on one side, joined in metal1
    lassign $gate net direction
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set inner [expr {$cy + $sign * ($half + $gate_offset)}]
    set outer [expr {$inner + $sign * 0.23}]
    set pads {}
    for {set j 0} {$j < $fingers} {incr j} {
        if {$interleaved && ($j % 2) != ($direction eq "up" ? 1 : 0)} continue
        lappend pads [expr {$cx + ($j + 0.5 - $fingers / 2.0) * $pitch}]
    }
    set reach [expr {$interleaved || $length < 0.31 ? 0.145 : $length / 2.0 - 0.02}]
    set gx [lindex $pads 0]
    if {$fingers == 1 && $pitch / 2.0 < 0.46} {
        set gx [expr {$cx - $pitch / 2.0 - 0.56}]
    }
    # A short gate whose stub leaves on the side of a strip's stub takes its via left of
    # the first strip, so that the two pads keep their spacing.
    foreach stub $stubs {
        lassign $stub stub_net sx sy stub_direction
        if {$stub_direction eq $direction && abs($sx - $gx) < 0.46} {
            set gx [expr {$cx - $fingers * $pitch / 2.0 - ($pitch < 0.46 ? 0.045 : 0.0) - 0.56}]
        }
    }
    set left [expr {min([lindex $pads 0] - $reach, $gx - 0.16)}]
    set right [expr {[lindex $pads end] + $reach}]
    bias_rect metal1 $net $left [expr {min($inner, $outer)}] $right [expr {max($inner, $outer)}]
    set gy [expr {$inner + $sign * 0.16}]
    bias_via $net $gx $gy
    lappend stubs [list $net $gx $gy $direction]

    # The generator's single pads on the far side are under the metal1 minimum area.
    if {$reach < 0.2} {
        set far_inner [expr {$cy - $sign * ($half + $gate_offset)}]
        set far_outer [expr {$far_inner - $sign * 0.32}]
        for {set j 0} {$j < $fingers} {incr j} {
            if {$interleaved && ($j % 2) == ($direction eq "up" ? 1 : 0)} continue
            set x [expr {$cx + ($j + 0.5 - $fingers / 2.0) * $pitch}]
            bias_rect metal1 $net [expr {$x - 0.145}] [expr {min($far_inner, $far_outer)}] [expr {$x + 0.145}] [expr {max($far_inner, $far_outer)}]
        }
    }

    # The alternating contacts leave every other finger on the far side, so a poly bar
    # joins all fingers on this side.
    if {$interleaved} {
        set first [expr {$cx + (0.5 - $fingers / 2.0) * $pitch}]
        set last [expr {$cx + ($fingers - 0.5 - $fingers / 2.0) * $pitch}]
        set near [expr {$cy + $sign * ($half + 0.11)}]
        set far [expr {$cy + $sign * ($half + 0.44)}]
        bias_rect poly $net [expr {$first - 0.165}] [expr {min($near, $far)}] [expr {$last + 0.165}] [expr {max($near, $far)}]
    }
    return $stubs
}

# A net whose stub comes down where another net's stub comes up must take the higher track.
proc bias_order_mixed {spans pin_list channel} {
    array set pins $pin_list
    set order {}
    while {[llength $spans] > 0} {
        set chosen -1
        foreach candidate $spans {
            set upper [lindex $candidate 3]
            set blocked 0
            foreach other $spans {
                set lower [lindex $other 3]
                if {$lower eq $upper} continue
                foreach down $pins($channel,$upper) {
                    if {[lindex $down 1] ne "down"} continue
                    foreach up $pins($channel,$lower) {
                        if {[lindex $up 1] eq "up" && abs([lindex $up 0] - [lindex $down 0]) < 0.5} {set blocked 1}
                    }
                }
            }
            if {!$blocked} {
                set chosen [lsearch -exact $spans $candidate]
                break
            }
        }
        if {$chosen < 0} {error "bias: no track order in channel $channel for [lsearch -all -inline -index 3 -subindices $spans *]"}
        lappend order [lindex $spans $chosen]
        set spans [lreplace $spans $chosen $chosen]
    }
    return $order
}

proc bias_make {device} {
    lassign $device name type
    if {$type eq "res"} {
        return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l [lindex $device 2] guard 0]
    }
    lassign $device name type width length fingers
    set finger [expr {$width / double($fingers)}]
    set ring [expr {$type eq "nfet" ? "viagb" : "viagt"}]
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $finger l $length nf $fingers $ring 100]
}

# CAPACITOR ROW
# Units of 30 x 30 um, clear of the riser column. The bottom plates of a row are joined in
# metal3 and reach the vss riser by a metal3 strap. Each top plate is reached by a narrow
# metal4 strap from a metal4 bus above its row, which drops to its net's riser through via3
# and via2 clear of every capm by the via3 pad's 1.34 um. A metal4 cover would be extracted
# as a coupling beside each capacitor.
proc bias_capacitor_row {net names first cy riser_x_name riser_reach_name} {
    upvar $riser_x_name riser_x $riser_reach_name riser_reach
    set pitch 33.0
    set bus [expr {$cy + 16.3}]
    set index 0
    foreach name $names {
        set cx [expr {$first + $index * $pitch}]
        units internal
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
        getcell $cell child 0 0 parent ${cx}um ${cy}um
        identify $name
        bias_rect metal4 $net [expr {$cx - 5.2}] [expr {$cy + 13.0}] [expr {$cx - 4.8}] [expr {$bus + 0.2}]
        incr index
    }
    set last [expr {$first + ($index - 1) * $pitch}]

    # Bottom plates
    bias_rect metal3 vss [expr {$first - 15.93}] [expr {$cy - 15.2}] [expr {$last + 15.93}] [expr {$cy + 15.2}]
    bias_rect metal3 vss [expr {$riser_x(vss) - 0.2}] [expr {$cy - 0.5}] [expr {$first - 15.93}] [expr {$cy + 0.5}]
    bias_rect via2 vss [expr {$riser_x(vss) - 0.14}] [expr {$cy - 0.14}] [expr {$riser_x(vss) + 0.14}] [expr {$cy + 0.14}]
    bias_rect metal2 vss [expr {$riser_x(vss) - 0.2}] [expr {$cy - 0.2}] [expr {$riser_x(vss) + 0.2}] [expr {$cy + 0.2}]
    lappend riser_reach(vss) $cy

    # Top plates, through the bus to the net's riser
    set x $riser_x($net)
    bias_rect metal4 $net [expr {$x + 0.6}] [expr {$bus - 0.2}] [expr {$last - 4.8}] [expr {$bus + 0.2}]
    bias_rect via3 $net [expr {$x + 0.64}] [expr {$bus - 0.16}] [expr {$x + 0.96}] [expr {$bus + 0.16}]
    bias_rect metal3 $net [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 1.0}] [expr {$bus + 0.2}]
    bias_rect via2 $net [expr {$x - 0.14}] [expr {$bus - 0.14}] [expr {$x + 0.14}] [expr {$bus + 0.14}]
    bias_rect metal2 $net [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
    lappend riser_reach($net) $bus
}

proc draw_bias {} {
    global bias_rows bias_shapes bias_pad bias_pitch
    set bias_shapes {}
    set h [expr {$bias_pad / 2.0}]

    load bias
    units internal
    box values -100000 -100000 100000 100000
    select area
    delete

    # PLACEMENT ALONG EACH ROW
    set row_count [llength $bias_rows]
    set row_height {}
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $bias_rows $r] kind devices
        set x 0.0
        set tallest 0.0
        set previous ""
        foreach device $devices {
            lassign $device name type
            lassign [bias_size $device] half_x half_y
            if {$previous ne ""} {
                if {$type eq "res" && $previous eq "res"} {
                    set x [expr {$x - 2 * $half_x + $::bias_res_pitch}]
                } elseif {$type eq "pfet"} {
                    set x [expr {$x + $::bias_well_gap}]
                } else {
                    set x [expr {$x + $::bias_gap}]
                }
            }
            set place($name) [list $r [bias_snap [expr {$x + $half_x}]] $half_x $half_y]
            # Resistors sit clear of the vss rail, which runs on beneath them.
            if {$type eq "res"} {
                set resistor($name) 1
                set half_y [expr {$half_y + 0.3}]
            }
            set x [expr {$x + 2 * $half_x}]
            set tallest [expr {max($tallest, 2 * $half_y)}]
            set previous $type
        }
        lappend row_height $tallest
    }

    # Channel k lies above row k, channel -1 below row 0. A transistor pin on its row's
    # supply goes straight to the rail and takes no track.
    for {set r 0} {$r < $row_count} {incr r} {set row_kind($r) [lindex $bias_rows $r 0]}
    set stubs {}
    foreach row $bias_rows {
        foreach device [lindex $row 1] {
            lassign $place([lindex $device 0]) r x
            set bias_shapes {}
            foreach stub [bias_device_pins $device $x 0.0] {
                lassign $stub net sx sy direction
                set on_rail [expr {[lindex $device 1] ne "res" && (($net eq "vss" && $direction eq "down" && $row_kind($r) eq "n")
                        || ($net eq "vdd" && $direction eq "up" && $row_kind($r) eq "p"))}]
                lappend stubs [list [lindex $device 0] $r $net $sx $sy $direction $on_rail]
            }
            set local([lindex $device 0]) $bias_shapes
        }
    }

    # TRACKS IN EACH CHANNEL
    foreach stub $stubs {
        lassign $stub name r net x y direction on_rail
        if {$on_rail} continue
        set channel [expr {$direction eq "up" ? $r : $r - 1}]
        lappend in_channel($channel,$net) [list $x $direction]
        lappend channels_of($net) $channel
    }

    # Nets in more than one channel, and supplies, rise in a column left of the rows.
    set left_edge 1e9
    foreach name [array names place] {
        lassign $place($name) r x half_x
        set left_edge [expr {min($left_edge, $x - $half_x)}]
    }
    set riser_nets {}
    foreach net [lsort [array names channels_of]] {
        if {$net in {vdd vss}} continue
        if {[llength [lsort -unique $channels_of($net)]] > 1} {lappend riser_nets $net}
    }
    # The capacitors' nets rise past the rows to the capacitor field.
    foreach net $::bias_capacitor_nets {
        if {$net ni $riser_nets} {lappend riser_nets $net}
    }
    set column [expr {$left_edge - 1.0 - $h}]
    foreach net $riser_nets {
        set riser_x($net) [bias_snap $column]
        set column [expr {$column - 0.6}]
    }
    set riser_x(vss) [bias_snap [expr {$column - 0.5 + $h}]]
    set riser_x(vdd) [bias_snap [expr {$riser_x(vss) - 1.6}]]

    for {set channel -1} {$channel < $row_count - 1} {incr channel} {
        set spans {}
        foreach key [array names in_channel "$channel,*"] {
            set net [lindex [split $key ,] 1]
            set xs {}
            set directions {}
            foreach pin $in_channel($key) {
                lappend xs [lindex $pin 0]
                lappend directions [lindex $pin 1]
            }
            if {[info exists riser_x($net)]} {lappend xs $riser_x($net)}
            set directions [lsort -unique $directions]
            # Pins from below take the low tracks and pins from above the high ones, so
            # that stubs meeting at one x never overlap.
            if {$directions eq "up"} {
                set class 0
            } elseif {$directions eq "down"} {
                set class 2
            } else {
                set class 1
            }
            lappend spans [list $class [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
        }
        set track_count 0
        foreach class {0 1 2} {
            set ends {}
            set members [lsort -real -index 1 [lsearch -all -inline -index 0 $spans $class]]
            if {$class == 1} {set members [bias_order_mixed $members [array get in_channel "$channel,*"] $channel]}
            foreach span $members {
                lassign $span span_class low high net
                set index 0
                # Nets with pins on both sides get a track each, in the order found above.
                if {$class != 1} {
                    while {$index < [llength $ends] && [lindex $ends $index] + 0.6 > $low} {incr index}
                } else {
                    set index [llength $ends]
                }
                if {$index == [llength $ends]} {lappend ends $high} else {lset ends $index $high}
                set track($channel,$net) [list [expr {$track_count + $index}] $low $high]
            }
            incr track_count [llength $ends]
        }
        set tracks_in($channel) $track_count
    }

    # HEIGHTS OF ROWS AND CHANNELS
    # An nfet row has its vss rail at the bottom and a pfet row its vdd rail at the top,
    # each reaching 0.3 um beyond the cells.
    set y 0.0
    for {set r 0} {$r < $row_count} {incr r} {
        set channel [expr {$r - 1}]
        set channel_low($channel) $y
        set y [expr {$y + 0.36 + $tracks_in($channel) * $bias_pitch + 0.2}]
        if {$row_kind($r) eq "n"} {set y [expr {$y + 0.3}]}
        set row_low($r) [bias_snap $y]
        set row_top($r) [bias_snap [expr {$y + [lindex $row_height $r]}]]
        set y [expr {$row_top($r) + ($row_kind($r) eq "p" ? 0.3 : 0.0)}]
    }
    foreach name [array names place] {
        lassign $place($name) r x half_x half_y
        if {$row_kind($r) eq "p"} {
            set y [expr {$row_top($r) - $half_y}]
        } elseif {[info exists resistor($name)]} {
            set y [expr {$row_low($r) + 0.6 + $half_y}]
        } else {
            set y [expr {$row_low($r) + $half_y}]
        }
        set center($name) [list $x [bias_snap $y]]
    }

    # DEVICES AND THEIR OWN WIRING
    set bias_shapes {}
    foreach row $bias_rows {
        foreach device [lindex $row 1] {
            set name [lindex $device 0]
            lassign $center($name) x y
            set cell [bias_make $device]
            getcell $cell child 0 0 parent ${x}um ${y}um
            identify $name
            foreach shape $local($name) {
                lassign $shape layer net x1 y1 x2 y2
                bias_rect $layer $net $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]
            }
        }
    }

    # RAILS
    for {set r 0} {$r < $row_count} {incr r} {
        set high -1e9
        foreach device [lindex $bias_rows $r 1] {
            lassign $place([lindex $device 0]) row x half_x
            set high [expr {max($high, $x + $half_x)}]
        }
        if {$row_kind($r) eq "n"} {
            set rail_y($r) [expr {$row_low($r) + 0.025}]
            set supply vss
        } else {
            set rail_y($r) [expr {$row_top($r) - 0.08}]
            set supply vdd
        }
        bias_rect metal1 $supply [expr {$riser_x($supply) - 0.5}] [expr {$rail_y($r) - 0.3}] $high [expr {$rail_y($r) + 0.3}]
        lappend riser_span($supply) $rail_y($r)
    }

    # STUBS FROM PINS TO TRACKS OR RAILS
    foreach stub $stubs {
        lassign $stub name r net x y direction on_rail
        set y [expr {$y + [lindex $center($name) 1]}]
        if {$on_rail} {
            set end $rail_y($r)
        } else {
            set channel [expr {$direction eq "up" ? $r : $r - 1}]
            set end [expr {$channel_low($channel) + 0.36 + [lindex $track($channel,$net) 0] * $bias_pitch}]
        }
        bias_via $net $x $end
        bias_rect metal2 $net [expr {$x - $h}] [expr {min($y, $end) - $h}] [expr {$x + $h}] [expr {max($y, $end) + $h}]
        # Two vias this close would leave a metal1 notch between their pads.
        if {abs($y - $end) < 0.6} {
            bias_rect metal1 $net [expr {$x - $h}] [expr {min($y, $end) - $h}] [expr {$x + $h}] [expr {max($y, $end) + $h}]
        }
    }

    # TRACKS AND RISERS
    foreach key [array names track] {
        lassign [split $key ,] channel net
        lassign $track($key) index low high
        set ty [expr {$channel_low($channel) + 0.36 + $index * $bias_pitch}]
        bias_rect metal1 $net [expr {$low - $h}] [expr {$ty - $h}] [expr {$high + $h}] [expr {$ty + $h}]
        set vias [lmap pin $in_channel($channel,$net) {lindex $pin 0}]
        if {[info exists riser_x($net)]} {lappend vias $riser_x($net)}
        set x $low
        while {$x < $high && [tcl::mathfunc::min {*}[lmap via $vias {expr {abs($via - $x)}}]] < 0.45} {
            set x [expr {$x + 0.25}]
        }
        set label_at($net) [list [bias_snap $x] $ty]
        if {[info exists riser_x($net)]} {lappend riser_span($net) $ty}
    }

    # CAPACITORS
    set field_row 0
    foreach entry $::bias_capacitors {
        lassign $entry net names beside
        if {$beside eq ""} {
            set first [expr {$left_edge + 18.0}]
            set cy [expr {$row_top([expr {$row_count - 1}]) + 18.2 + $field_row * 34.0}]
            incr field_row
        } else {
            set right -1e9
            foreach name [array names place] {
                lassign $place($name) r x half_x
                if {$r >= $beside} {set right [expr {max($right, $x + $half_x)}]}
            }
            set first [expr {$right + 18.93}]
            set cy [expr {$row_low($beside) + 15.7}]
        }
        bias_capacitor_row $net $names $first $cy riser_x riser_reach
    }

    # A riser meets a capacitor row through via2 only, because the row's via1 pad could
    # land on a track of another net.
    foreach net [array names riser_span] {
        set width [expr {$net in {vdd vss} ? 1.0 : $bias_pad}]
        set ends $riser_span($net)
        if {[info exists riser_reach($net)]} {lappend ends {*}$riser_reach($net)}
        set low [tcl::mathfunc::min {*}$ends]
        set high [tcl::mathfunc::max {*}$ends]
        bias_rect metal2 $net [expr {$riser_x($net) - $width / 2.0}] [expr {$low - $h}] [expr {$riser_x($net) + $width / 2.0}] [expr {$high + $h}]
        foreach ry $riser_span($net) {bias_via $net $riser_x($net) $ry}
    }
    set label_at(vss) [list [expr {$riser_x(vss) + 0.6}] $rail_y(0)]
    set label_at(vdd) [list [expr {$riser_x(vdd) + 0.6}] $rail_y([expr {$row_count - 1}])]

    # PAINT
    units microns
    foreach shape $bias_shapes {
        lassign $shape layer net x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        paint $layer
    }

    # PORTS AND PROBED NETS
    set index 0
    foreach net [concat $::bias_ports $::bias_probes] {
        lassign $label_at($net) x y
        box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net FreeSans 0.1 0 0 0 c metal1
        if {$net in $::bias_ports} {
            port make [incr index]
        }
    }
    units internal
    select clear
}
