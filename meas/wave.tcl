# Waveform files written by ngspice's wrdata with wr_singlescale and wr_vecnames set:
# one header line of vector names, then one row of numbers per time point.

namespace eval wave {}

# A finite number as ngspice prints it. Tcl's own test takes nan and inf too.
proc wave::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# READ
# Returns a dict: names -> list of columns, columns by name under "data".
proc wave::read {path} {
    if {![file exists $path]} {
        error "wave: no waveform file $path (did the simulation run?)"
    }
    set in [open $path r]
    set text [::read $in]
    close $in
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds [llength $lines] lines, too few for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        if {[is_number $name]} {
            error "wave: $path has no header of vector names"
        }
    }
    set columns {}
    for {set i 0} {$i < $width} {incr i} {lappend columns {}}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave: $path line $row has [llength $fields] fields, expected $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set value [lindex $fields $i]
            if {![is_number $value]} {
                error "wave: $path line $row: '$value' is not a number"
            }
            lset columns $i end+1 $value
        }
    }
    set data {}
    foreach name $names column $columns {
        dict set data [string tolower $name] $column
    }
    set time [lindex $columns 0]
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] < [lindex $time [expr {$i - 1}]]} {
            error "wave: $path time goes backwards at line [expr {$i + 2}]"
        }
    }
    return $data
}

proc wave::column {data name} {
    set key [string tolower $name]
    if {![dict exists $data $key]} {
        error "wave: no vector '$name' (have: [join [dict keys $data] {, }])"
    }
    return [dict get $data $key]
}

# INTERPOLATION
proc wave::value_at {times values t} {
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "wave: time $t lies outside the record"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $times $mid] <= $t} {set low $mid} else {set high $mid}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v1}
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# EDGES
# Times where values cross level, interpolated; direction is rise or fall.
proc wave::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "wave: direction must be rise or fall, not $direction"
    }
    set result {}
    set previous [lindex $values 0]
    set previous_time [lindex $times 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous < $level && $v >= $level}]
        set down [expr {$previous > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
        }
        set previous $v
        set previous_time $t
    }
    return $result
}

# WORST OF
proc wave::lowest {values} {
    if {![llength $values]} {error "wave: no values to pick from"}
    return [tcl::mathfunc::min {*}$values]
}

proc wave::highest {values} {
    if {![llength $values]} {error "wave: no values to pick from"}
    return [tcl::mathfunc::max {*}$values]
}

# Value of largest magnitude, sign kept.
proc wave::largest_magnitude {values} {
    if {![llength $values]} {error "wave: no values to pick from"}
    set best [lindex $values 0]
    foreach v $values {
        if {abs($v) > abs($best)} {set best $v}
    }
    return $best
}
