source [file join [file dirname [info script]] tone.tcl]
source [file join [file dirname [info script]] figures.tcl]

namespace eval model {
    variable arrays {caps1 {ci1 ca cb cd} caps2 {ci2 cc}}
    variable unit_model sky130_fd_pr__cap_mim_m3_1
}

# CAPACITOR ARRAYS
# Unit counts of every capacitor of the caps1 and caps2 arrays in a netlist, each found by the
# plate pair (NAME_t, NAME_b) that its units join, and the units' common W and L.
proc model::capacitors {text} {
    variable arrays
    variable unit_model
    set lines [join_continuations $text]
    set result {}
    set size {}
    foreach {array names} $arrays {
        set body [subckt_body $lines $array]
        set ports [lindex $body 0]
        set pairs {}
        foreach name $names {
            if {"${name}_t" ni $ports || "${name}_b" ni $ports} {
                error "model: $array has no ports ${name}_t and ${name}_b"
            }
            dict set pairs "${name}_t ${name}_b" $name
            dict set result $name 0
        }
        foreach line [lindex $body 1] {
            set fields [regexp -all -inline {\S+} [string tolower $line]]
            if {![string match x* [lindex $fields 0]]} continue
            set instance [lindex [regexp -all -inline {\S+} $line] 0]
            set plates [lrange $fields 1 2]
            if {![dict exists $pairs $plates]} {
                error "model: $array instance $instance joins $plates, which is no capacitor's plate pair"
            }
            if {[lindex $fields 3] ne $unit_model} {
                error "model: $array instance $instance is [lindex $fields 3], not a $unit_model unit"
            }
            set shape [unit_shape $line]
            if {$size eq ""} {
                set size $shape
            } elseif {$shape ne $size} {
                error "model: $array instance $instance is W, L = $shape, the units are $size"
            }
            dict incr result [dict get $pairs $plates]
        }
    }
    dict for {name count} $result {
        if {$count == 0} {error "model: capacitor $name has no units in the netlist"}
    }
    dict set result w [lindex $size 0]
    dict set result l [lindex $size 1]
    return $result
}

proc model::join_continuations {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ports and body lines of one subcircuit.
proc model::subckt_body {lines name} {
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $name} {
                set inside 1
                set ports [lrange $fields 2 end]
                set body {}
            }
        } elseif {[lindex $fields 0] eq ".ends"} {
            return [list $ports $body]
        } else {
            lappend body $line
        }
    }
    error "model: the netlist holds no complete subcircuit $name"
}

proc model::unit_shape {line} {
    set shape {}
    foreach key {w l} {
        if {![regexp -nocase "\\m$key\\s*=\\s*(\\S+)" $line -> value] || ![wave::is_number $value]} {
            error "model: no number for $key= in '$line'"
        }
        lappend shape [expr {double($value)}]
    }
    return $shape
}

# DRAWN OR SCHEMATIC
# A drawn cell's extracted netlist renumbers its devices, so it keeps none of the schematic's
# instance names.
proc model::extracted {text schematic cell} {
    set ours {}
    foreach line [lindex [subckt_body [join_continuations $schematic] $cell] 1] {
        if {[regexp {^\s*([xXmMrRcC]\S*)} $line -> name]} {lappend ours [string tolower $name]}
    }
    if {![llength $ours]} {error "model: the schematic of $cell holds no devices"}
    foreach line [lindex [subckt_body [join_continuations $text] $cell] 1] {
        if {[regexp {^\s*(\S+)} $line -> name] && [string tolower $name] in $ours} {return 0}
    }
    return 1
}

# BLOCK RUN FIGURES
# Every figure must be printed once as a plain number and lie inside its plausible range.
proc model::figure {text name low high} {
    set value [figures::value $text $name]
    if {$value < $low || $value > $high} {
        error "model: block run figure $name = $value lies outside $low to $high"
    }
    return $value
}

# STEP
# Mean slope in V/s between 30% and 70% of a step from start to final, crossed after time from.
# The window skips the kick that the input edge couples through the capacitors.
proc model::slew {times values from start final} {
    set size [expr {$final - $start}]
    if {$size == 0} {error "model: a step of zero size has no slew"}
    set direction [expr {$size > 0 ? "rise" : "fall"}]
    set crossed {}
    foreach share {0.3 0.7} {
        set level [expr {$start + $share * $size}]
        set after {}
        foreach t [wave::crossings $times $values $level $direction] {
            if {$t > $from} {lappend after $t}
        }
        if {![llength $after]} {
            error "model: the step never crosses [format %.3f $level] V after $from s"
        }
        lappend crossed [lindex $after 0]
    }
    lassign $crossed t30 t70
    if {$t70 <= $t30} {error "model: the step crosses 70% before 30%"}
    return [expr {0.4 * abs($size) / ($t70 - $t30)}]
}

# The lower slew of a step down by size at edge and back up hold later, once the output is seen
# to have gone there and back within 2%.
proc model::step_slew {times values edge hold size} {
    set rest [wave::value_at $times $values [expr {$edge - 1e-9}]]
    set low [wave::value_at $times $values [expr {$edge + $hold - 1e-9}]]
    set high [wave::value_at $times $values [expr {$edge + 2 * $hold - 1e-9}]]
    if {abs($rest - $low - $size) > 0.02 * $size || abs($high - $rest) > 0.02 * $size} {
        error [format "model: the step went %.4f, %.4f, %.4f V, not down by %.3f V and back within 2%%" $rest $low $high $size]
    }
    return [wave::lowest [list [slew $times $values $edge $rest $low] \
        [slew $times $values [expr {$edge + $hold}] $low $high]]]
}

# NOISE
# The white floor of an input-referred density: its lowest value from low to high (Hz).
# White floor: the density's power mean over frequency from low to high, by the trapezoid rule.
proc model::noise_floor {frequencies densities low high} {
    set band {}
    foreach f $frequencies d $densities {
        if {$f >= $low && $f <= $high} {lappend band $f $d}
    }
    if {[llength $band] < 4} {error "model: fewer than two noise densities between $low and $high Hz"}
    set area 0.0
    foreach {f0 d0} [lrange $band 0 end-2] {f1 d1} [lrange $band 2 end] {
        if {$d0 <= 0 || $d1 <= 0} {error "model: a noise density that is not positive"}
        set area [expr {$area + ($f1 - $f0) * ($d0 * $d0 + $d1 * $d1) / 2.0}]
    }
    set width [expr {[lindex $band end-1] - [lindex $band 0]}]
    return [expr {sqrt($area / $width)}]
}

# Flicker: the median over low to high of (density^2 - white^2) f, in V^2, and zero if the
# density never rises above the white floor there.
proc model::flicker {frequencies densities white low high} {
    set products {}
    foreach f $frequencies d $densities {
        if {$f >= $low && $f <= $high} {lappend products [expr {($d * $d - $white * $white) * $f}]}
    }
    if {![llength $products]} {error "model: no noise density between $low and $high Hz"}
    set products [lsort -real $products]
    set n [llength $products]
    set median [expr {($n % 2) ? [lindex $products [expr {$n / 2}]] : ([lindex $products [expr {$n / 2 - 1}]] + [lindex $products [expr {$n / 2}]]) / 2.0}]
    return [expr {max(0.0, $median)}]
}

# SPECTRUM
proc model::gain_db {input output k} {
    set reference [lindex [tone::bin $input $k] 0]
    if {$reference <= 0.0} {error "model: no source tone in bin $k"}
    return [expr {20.0 * log10([lindex [tone::bin $output $k] 0] / $reference)}]
}

# Harmonic h of the tone in bin k, against the tone, in dB.
proc model::harmonic_db {samples k h} {
    set tone [lindex [tone::bin $samples $k] 0]
    if {$tone <= 1e-9} {error "model: no tone in bin $k"}
    set harmonic [lindex [tone::bin $samples [expr {$h * $k}]] 0]
    if {$harmonic <= 0.0} {return -400.0}
    return [expr {20.0 * log10($harmonic / $tone)}]
}

# Two noise densities on one frequency grid, added in power.
proc model::power_sum {first second} {
    if {[llength $first] != [llength $second]} {
        error "model: noise densities of [llength $first] and [llength $second] points do not share a grid"
    }
    lmap a $first b $second {expr {sqrt($a * $a + $b * $b)}}
}

# Density at frequency f, interpolated in log frequency between the nearest points.
proc model::density_at {frequencies densities f} {
    set previous_f ""
    foreach f1 $frequencies d1 $densities {
        if {$previous_f ne "" && $previous_f <= $f && $f1 >= $f} {
            if {$f1 == $previous_f} {return $d1}
            set share [expr {log($f / $previous_f) / log($f1 / $previous_f)}]
            return [expr {$previous_d + $share * ($d1 - $previous_d)}]
        }
        set previous_f $f1
        set previous_d $d1
    }
    error "model: no noise density at $f Hz"
}

# Signal against noise and distortion in bins 1 to top, over a record of whole tone periods.
# The record's length must be a power of two, so that the transform is an FFT.
proc model::sndr_db {samples k top} {
    set n [llength $samples]
    if {$n < 4 || ($n & ($n - 1)) != 0} {error "model: a record of $n samples is not a power of two"}
    if {$k < 1 || $k > $top || 2 * $top >= $n} {error "model: bins 1 to $top with the tone in $k do not fit $n samples"}
    set spectrum [math::fourier::dft $samples]
    set rest 0.0
    for {set bin 1} {$bin <= $top} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        set power [expr {$re * $re + $im * $im}]
        if {$bin == $k} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$rest <= 0.0} {error "model: no noise or distortion in bins 1 to $top"}
    return [expr {10.0 * log10($signal / $rest)}]
}

# AGREEMENT
proc model::err_db {model transistors} {
    return [expr {abs($model - $transistors)}]
}
