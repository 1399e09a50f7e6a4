package require math::fourier
source [file join [file dirname [info script]] wave.tcl]

namespace eval tone {}

# SAMPLING
# The output is valid at the end of phase 2: take it just before each falling edge of p2.
# Returns the sample times, the last count of them.
proc tone::sample_times {data clock vdd count {advance 1e-9}} {
    set times [wave::column $data time]
    set edges [wave::crossings $times [wave::column $data $clock] [expr {$vdd / 2.0}] fall]
    if {[llength $edges] < $count + 1} {
        error "tone: the record holds [llength $edges] ends of phase 2, $count are needed"
    }
    set edges [lrange $edges end-[expr {$count - 1}] end]
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ($count - 1)}]
    for {set i 1} {$i < $count} {incr i} {
        set step [expr {[lindex $edges $i] - [lindex $edges [expr {$i - 1}]]}]
        if {abs($step / $period - 1.0) > 0.01} {
            error "tone: phase 2 ends are not evenly spaced ($step s against $period s)"
        }
    }
    set result {}
    foreach edge $edges {lappend result [expr {$edge - $advance}]}
    return $result
}

proc tone::samples {data name times} {
    set t [wave::column $data time]
    set v [wave::column $data $name]
    set result {}
    foreach sample $times {lappend result [wave::value_at $t $v $sample]}
    return $result
}

# SPECTRUM
# Amplitude and phase (radians, cosine reference) of DFT bin k of a record of whole periods.
proc tone::bin {samples k} {
    set n [llength $samples]
    if {$k <= 0 || 2 * $k >= $n} {
        error "tone: bin $k does not fit a record of $n samples"
    }
    set re 0.0
    set im 0.0
    set step [expr {2.0 * acos(-1) * $k / $n}]
    set i 0
    foreach x $samples {
        set re [expr {$re + $x * cos($step * $i)}]
        set im [expr {$im - $x * sin($step * $i)}]
        incr i
    }
    return [list [expr {2.0 * hypot($re, $im) / $n}] [expr {atan2($im, $re)}]]
}

# Gain in dB of out against source at each bin, over the last count samples.
proc tone::gains_db {data clock vdd source out count bins} {
    set times [sample_times $data $clock $vdd $count]
    set input [samples $data $source $times]
    set output [samples $data $out $times]
    set result {}
    foreach k $bins {
        set reference [lindex [bin $input $k] 0]
        if {$reference <= 0.0} {error "tone: no source tone in bin $k"}
        lappend result [expr {20.0 * log10([lindex [bin $output $k] 0] / $reference)}]
    }
    return $result
}

# OUTPUT AT THE START OF PHASE 1
# VOUT is held through phase 1, but cb's plate joins it when phase 1 starts. For every whole
# phase 1 after from: the step is the largest excursion from the value 1 ns before the phase
# starts, and the settling time runs from the phase's start until VOUT stays within band of its
# value 1 ns before the phase ends. Returns {step_v settle_s}, each the worst over the phases.
proc tone::phase1_step {data out clock vdd from {band 1e-3}} {
    set times [wave::column $data time]
    set values [wave::column $data $out]
    set level [expr {$vdd / 2.0}]
    set starts [wave::crossings $times [wave::column $data $clock] $level rise]
    set ends [wave::crossings $times [wave::column $data $clock] $level fall]
    set steps {}
    set settles {}
    foreach start $starts {
        if {$start < $from + 1e-9} continue
        set end ""
        foreach t $ends {
            if {$t > $start} {set end $t; break}
        }
        if {$end eq ""} break
        set held [wave::value_at $times $values [expr {$start - 1e-9}]]
        set final [wave::value_at $times $values [expr {$end - 1e-9}]]
        set step 0.0
        set last $start
        set previous_t $start
        set previous_error 0.0
        foreach t $times v $values {
            if {$t < $start} continue
            if {$t > $end - 1e-9} break
            if {abs($v - $held) > abs($step)} {set step [expr {$v - $held}]}
            set error_now [expr {abs($v - $final)}]
            if {$error_now > $band} {
                set last $t
            } elseif {$previous_error > $band} {
                set last [expr {$previous_t + ($previous_error - $band) * ($t - $previous_t) / ($previous_error - $error_now)}]
            }
            set previous_t $t
            set previous_error $error_now
        }
        lappend steps $step
        lappend settles [expr {$last - $start}]
    }
    if {![llength $steps]} {error "tone: no whole phase 1 in the record after $from s"}
    return [list [wave::largest_magnitude $steps] [wave::highest $settles]]
}

# Highest value of any of the named vectors after from.
proc tone::peak {data names from} {
    set times [wave::column $data time]
    set peaks {}
    foreach name $names {
        set values {}
        foreach t $times v [wave::column $data $name] {
            if {$t >= $from} {lappend values $v}
        }
        if {![llength $values]} {error "tone: no samples of $name after $from s"}
        lappend peaks [wave::highest $values]
    }
    return [wave::highest $peaks]
}
