source [file join [file dirname [info script]] wave.tcl]

namespace eval trim {}

# Worst relative error of a list of ratios I/I_target.
proc trim::worst_error {ratios} {
    set errors {}
    foreach ratio $ratios {lappend errors [expr {abs($ratio - 1.0)}]}
    return [wave::highest $errors]
}

proc trim::mean_error {ratios} {
    if {![llength $ratios]} {error "trim: no currents to judge"}
    set sum 0.0
    foreach ratio $ratios {set sum [expr {$sum + $ratio - 1.0}]}
    return [expr {$sum / [llength $ratios]}]
}

# SEARCH
# measure is a command prefix: {*}$measure code returns the ratios I/I_target of every
# output in every mode at that code. The direction of the ladder is taken from its two ends.
# A successive approximation finds the last code on the low side of the target, then the
# code is compared with its neighbours and the one with the smaller worst error is kept.
# Returns {code worst_error}.
proc trim::search {measure {bits 4}} {
    set top [expr {(1 << $bits) - 1}]
    set cache [dict create]
    set evaluate {{measure cache code} {
        upvar 1 $cache seen
        if {![dict exists $seen $code]} {
            dict set seen $code [{*}$measure $code]
        }
        return [dict get $seen $code]
    }}

    set rising [expr {[mean_error [apply $evaluate $measure cache $top]] > [mean_error [apply $evaluate $measure cache 0]]}]

    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set error_now [mean_error [apply $evaluate $measure cache $trial]]
        set below [expr {$rising ? $error_now <= 0.0 : $error_now >= 0.0}]
        if {$below} {set code $trial}
    }

    set best $code
    set best_error [worst_error [apply $evaluate $measure cache $code]]
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$neighbour < 0 || $neighbour > $top} continue
        set error_now [worst_error [apply $evaluate $measure cache $neighbour]]
        if {$error_now < $best_error} {
            set best $neighbour
            set best_error $error_now
        }
    }
    return [list $best $best_error]
}
