# Trim bench: search at 27 C and 1.8 V, then judge the code at the row's supply.
source [file join [file dirname [info script]] bias_runs.tcl]

set supply $env(SIGNOFF_VDD)
set code [bias::search_code]
set trimmed [bias::ratios $code $supply 27]
set reset [bias::ratios 8 $supply 27]

# The code held, the largest change of any output at each end of the temperature range against
# its 27 C value at the same supply. drift_pct is the larger of the two ends.
set ends {}
foreach temp {-40 85} {
    set changes {}
    foreach ratio [bias::ratios $code $supply $temp] reference $trimmed {
        lappend changes [expr {$ratio / $reference - 1.0}]
    }
    lappend ends [wave::largest_magnitude $changes]
}
lassign $ends cold hot

set spread {}
foreach ratio $reset {lappend spread [expr {$ratio - 1.0}]}

puts [format "code = %d" $code]
puts [format "err_pct = %.3f" [expr {100.0 * [trim::worst_error $trimmed]}]]
puts [format "spread_pct = %.3f" [expr {100.0 * [wave::largest_magnitude $spread]}]]
puts [format "drift_pct = %.3f" [expr {100.0 * [wave::largest_magnitude $ends]}]]
puts [format "drift_cold_pct = %.3f" [expr {100.0 * $cold}]]
puts [format "drift_hot_pct = %.3f" [expr {100.0 * $hot}]]
