namespace eval logic {}

# Failure count of the testbench's log. The log must end its run with exactly one
# "failures = N" line, and N must match the FAIL lines above it, so that a bench that stopped
# early or printed a count it did not earn is caught.
proc logic::failures {text} {
    set counts {}
    set listed 0
    foreach line [split $text \n] {
        if {[regexp {^\s*failures\s*=\s*(\S*)\s*$} $line -> value]} {
            lappend counts $value
        } elseif {[string match "FAIL *" $line]} {
            incr listed
        }
    }
    if {[llength $counts] != 1} {
        error "logic: expected one failures line, found [llength $counts]"
    }
    set count [lindex $counts 0]
    if {![string is digit -strict $count]} {
        error "logic: failures count '$count' is not a whole number"
    }
    set count [scan $count %d]
    if {$count != $listed} {
        error "logic: failures = $count but $listed FAIL lines"
    }
    return $count
}
