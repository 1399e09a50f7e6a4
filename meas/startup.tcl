source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {}

# Start-up time of a set of outputs after the supply ramp ends: the last time any output lies
# more than band from its own final value. Returns {time failed}, failed when any final value
# lies more than window from target, which a dead or runaway bias shows.
proc startup::measure {data names target ramp {band 0.02} {window 0.30}} {
    set times [wave::column $data time]
    set failed 0
    set settle_times {}
    foreach name $names {
        set values [wave::column $data $name]
        set final [lindex $values end]
        if {abs($final / $target - 1.0) > $window} {
            puts [format "%s ends at %.3g A, outside %.0f%% of %.3g A" $name $final [expr {100 * $window}] $target]
            set failed 1
        }
        set last $ramp
        foreach t $times v $values {
            if {$t > $ramp && abs($v - $final) > $band * abs($final)} {set last $t}
        }
        lappend settle_times [expr {$last - $ramp}]
    }
    return [list [wave::highest $settle_times] $failed]
}
