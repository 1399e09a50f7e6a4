source [file join [file dirname [info script]] wave.tcl]

namespace eval settle {}

# Settling of out in the last integrating phase of the record, from the rise of clock to the
# fall of early, the early phase that ends the charge transfer. The phase must move out by
# step within tolerance (a fraction of step), else the figure is refused.
# Returns {settle_time step}.
proc settle::measure {data out clock early vdd step {band 1e-3} {tolerance 0.02}} {
    set times [wave::column $data time]
    set values [wave::column $data $out]
    set level [expr {$vdd / 2.0}]
    set starts [wave::crossings $times [wave::column $data $clock] $level rise]
    set ends [wave::crossings $times [wave::column $data $early] $level fall]
    if {![llength $starts]} {error "settle: no integrating phase in the record"}
    set start [lindex $starts end]
    set end ""
    foreach t $ends {
        if {$t > $start} {set end $t; break}
    }
    if {$end eq ""} {error "settle: the integrating phase does not end inside the record"}

    set initial [wave::value_at $times $values [expr {$start - 1e-9}]]
    set final [wave::value_at $times $values [expr {$end - 1e-9}]]
    set moved [expr {$final - $initial}]
    puts [format "step_v = %.4f" $moved]
    if {abs($moved - $step) > $tolerance * abs($step)} {
        error [format "settle: the output moved %.4f V, not %.4f V within %.0f%%" $moved $step [expr {100 * $tolerance}]]
    }

    # last time outside the band before the end of the phase
    set limit [expr {$band * abs($step)}]
    set last $start
    set previous_t $start
    set previous_error [expr {abs($initial - $final)}]
    foreach t $times v $values {
        if {$t <= $start} continue
        if {$t >= $end - 1e-9} break
        set error_now [expr {abs($v - $final)}]
        if {$error_now > $limit} {
            set last $t
        } elseif {$previous_error > $limit} {
            set last [expr {$previous_t + ($previous_error - $limit) * ($t - $previous_t) / ($previous_error - $error_now)}]
        }
        set previous_t $t
        set previous_error $error_now
    }
    return [list [expr {$last - $start}] $moved]
}

# ERROR AT THE END OF AN ORDINARY PHASE
# The last integrating phase of the record is held long, so its end gives the final value. The
# error is read where an ordinary phase would have ended: after the length of the phase before
# it, from the rise of clock to the fall of early, less 1 ns. Returns the error as a fraction of
# step, positive while the output has not yet arrived.
proc settle::phase_error {data out clock early vdd step} {
    set times [wave::column $data time]
    set values [wave::column $data $out]
    set level [expr {$vdd / 2.0}]
    set starts [wave::crossings $times [wave::column $data $clock] $level rise]
    set ends [wave::crossings $times [wave::column $data $early] $level fall]
    if {[llength $starts] < 2} {error "settle: the record holds no ordinary phase before the held one"}
    set start [lindex $starts end]
    set before [lindex $starts end-1]
    set final_end ""
    set before_end ""
    foreach t $ends {
        if {$before_end eq "" && $t > $before && $t < $start} {set before_end $t}
        if {$final_end eq "" && $t > $start} {set final_end $t}
    }
    if {$before_end eq ""} {error "settle: the phase before the held one does not end before it"}
    if {$final_end eq ""} {error "settle: the integrating phase does not end inside the record"}
    set length [expr {$before_end - $before}]
    set initial [wave::value_at $times $values [expr {$start - 1e-9}]]
    set final [wave::value_at $times $values [expr {$final_end - 1e-9}]]
    set early_value [wave::value_at $times $values [expr {$start + $length - 1e-9}]]
    set moved [expr {$final - $initial}]
    if {$moved * $step <= 0 || abs($moved) < 0.5 * abs($step)} {
        error [format "settle: the held phase moved the output %.4f V against a %.4f V step" $moved $step]
    }
    return [expr {($final - $early_value) / $moved}]
}
