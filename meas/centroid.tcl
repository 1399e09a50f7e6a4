namespace eval centroid {}

# MATCHED GROUPS OF THE OP-AMP
# Each group names its type and how a finger of device A or B is told apart: by its gate net,
# and where both share a gate, by a diffusion terminal on the given net. Any other finger in the
# same row is a dummy.
set centroid::groups {
    pair {model sky130_fd_pr__pfet_01v8 a {gate inp} b {gate inn}}
    mirror {model sky130_fd_pr__nfet_01v8 a {gate mirror terminal mirror} b {gate mirror terminal first}}
}

# DRAWING TO EXTRACTION
# Draws the op-amp from layout_dir/opamp.tcl in batch Magic inside folder, flattens it and
# extracts the flat copy. Returns the path of the .ext file.
proc centroid::extract {layout_dir folder} {
    global env
    set script [file join $layout_dir opamp.tcl]
    if {![file exists $script]} {error "centroid: no layout script $script"}
    if {![info exists env(PDK_ROOT)]} {error "centroid: PDK_ROOT is not set"}
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

    set run [file join $folder centroid_draw.tcl]
    set out [open $run w]
    puts $out "source [list [file normalize $script]]"
    puts $out "draw_opamp"
    puts $out "flatten opamp_flat"
    puts $out "load opamp_flat"
    puts $out "extract all"
    puts $out "quit -noprompt"
    close $out

    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile centroid_draw.tcl </dev/null >& centroid_draw.log} message]
    cd $here
    set ext [file join $folder opamp_flat.ext]
    if {![file exists $ext]} {
        error "centroid: magic wrote no opamp_flat.ext ($message), see [file join $folder centroid_draw.log]"
    }
    return $ext
}

# EXTRACTION FILE
# Returns {unit_nm devices}, where each device is a dict of its model, position (x, y) in
# file units, l, w, gate and diffusion terminals. Magic writes the position of a point of
# each gate, the same point for every finger of one size and orientation. The third factor
# of the scale line gives the length unit: Magic writes 500000 for sky130A's 5 nm grid.
proc centroid::parse {path} {
    if {![file exists $path]} {error "centroid: no extraction file $path"}
    set in [open $path r]
    set text [read $in]
    close $in

    set unit_nm ""
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        switch -- [lindex $words 0] {
            scale {
                set lscale [lindex $words 3]
                if {[llength $words] != 4 || ![string is double -strict $lscale] || $lscale <= 0} {
                    error "centroid: $path line $number: garbled scale line '$line'"
                }
                set unit_nm [expr {$lscale / 1e5}]
            }
            device {
                lappend devices [device $path $number $line]
            }
        }
    }
    if {$unit_nm eq ""} {error "centroid: $path has no scale line"}
    if {![llength $devices]} {error "centroid: $path has no devices"}
    return [list $unit_nm $devices]
}

# One device line: device class model x1 y1 x2 y2 parameters "body" "gate" perimeter
# attributes, then "terminal" length attributes for each diffusion.
proc centroid::device {path number line} {
    if {[catch {llength $line}]} {error "centroid: $path line $number: garbled device line '$line'"}
    set words $line
    lassign $words - - model x y
    if {![string is integer -strict $x] || ![string is integer -strict $y]} {
        error "centroid: $path line $number: garbled device position in '$line'"
    }
    set device [dict create model $model x $x y $y l "" w ""]
    set i 7
    while {$i < [llength $words] && [string match *=* [lindex $words $i]]} {
        lassign [split [lindex $words $i] =] key value
        if {$key in {l w}} {dict set device $key $value}
        incr i
    }
    set rest [lrange $words $i end]
    if {[llength $rest] < 4 || ([llength $rest] - 4) % 3 != 0} {
        error "centroid: $path line $number: garbled device terminals in '$line'"
    }
    dict set device gate [lindex $rest 1]
    set terminals {}
    foreach {net length attributes} [lrange $rest 4 end] {lappend terminals $net}
    dict set device terminals $terminals
    return $device
}

# GROUPS
proc centroid::member {device rule} {
    if {[dict get $device gate] ne [dict get $rule gate]} {return 0}
    if {[dict exists $rule terminal] && [dict get $rule terminal] ni [dict get $device terminals]} {return 0}
    return 1
}

proc centroid::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Fingers of one size at one height form a row; a gap wider than one and a half pitches ends
# it. Returns the rows that hold any finger of the group, each as its devices from west to east.
proc centroid::row_runs {devices members} {
    set rows {}
    set seen {}
    foreach finger $members {
        set key [list [dict get $finger model] [dict get $finger l] [dict get $finger w] [dict get $finger y]]
        if {$key in $seen} continue
        lappend seen $key
        set row {}
        foreach device $devices {
            if {[list [dict get $device model] [dict get $device l] [dict get $device w] [dict get $device y]] eq $key} {
                lappend row $device
            }
        }
        set row [lsort -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} $row]
        set gaps {}
        foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
            lappend gaps [expr {[dict get $right x] - [dict get $left x]}]
        }
        set pitch [expr {[llength $gaps] ? [tcl::mathfunc::min {*}$gaps] : 0}]
        set run [list [lindex $row 0]]
        foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
            if {[dict get $right x] - [dict get $left x] > 1.5 * $pitch} {
                lappend rows $run
                set run {}
            }
            lappend run $right
        }
        lappend rows $run
    }
    set held {}
    foreach run $rows {
        foreach device $run {
            if {$device in $members} {lappend held $run; break}
        }
    }
    return $held
}

# Returns a dict for the group: the centroids of A and B and their distance in x and y (nm),
# the finger counts, and the number of rows that lack a dummy at either end.
proc centroid::measure {devices unit_nm group} {
    set spec [dict get $centroid::groups $group]
    set a {}
    set b {}
    foreach device $devices {
        if {[dict get $device model] ne [dict get $spec model]} continue
        if {[member $device [dict get $spec a]]} {lappend a $device}
        if {[member $device [dict get $spec b]]} {lappend b $device}
    }
    if {![llength $a] || ![llength $b]} {
        error "centroid: the $group has [llength $a] fingers of A and [llength $b] of B"
    }

    set result [dict create fingers_a [llength $a] fingers_b [llength $b]]
    foreach axis {x y} {
        set centre_a [expr {$unit_nm * [mean [lmap device $a {dict get $device $axis}]]}]
        set centre_b [expr {$unit_nm * [mean [lmap device $b {dict get $device $axis}]]}]
        dict set result a_$axis $centre_a
        dict set result b_$axis $centre_b
        dict set result d$axis [expr {abs($centre_a - $centre_b)}]
    }

    set bare 0
    set members [concat $a $b]
    set rows [row_runs $devices $members]
    foreach row $rows {
        if {[lindex $row 0] in $members || [lindex $row end] in $members} {incr bare}
    }
    dict set result rows [llength $rows]
    dict set result rows_without_dummies $bare
    return $result
}

# CHECK
# Returns the problems found, one line each, and an empty list when both groups share their
# centroid within tolerance_nm and every row ends in a dummy on both sides.
proc centroid::check {path {tolerance_nm 5.0}} {
    lassign [parse $path] unit_nm devices
    set problems {}
    foreach group [dict keys $centroid::groups] {
        set figures [measure $devices $unit_nm $group]
        foreach axis {x y} {
            set distance [dict get $figures d$axis]
            if {$distance > $tolerance_nm} {
                lappend problems [format "%s: centroids %.1f nm apart in %s" $group $distance $axis]
            }
        }
        set bare [dict get $figures rows_without_dummies]
        if {$bare} {
            lappend problems "$group: $bare of [dict get $figures rows] rows lack a dummy at an end"
        }
    }
    return $problems
}
