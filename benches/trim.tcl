# Trim bench: search at 27 C and 1.8 V, then judge the code at the row's supply.
source [file join [file dirname [info script]] bias_runs.tcl]

set supply $env(SIGNOFF_VDD)
set code [bias::search_code]
set trimmed [bias::ratios $code $supply 27]
set reset [bias::ratios 8 $supply 27]

set drifts {}
foreach temp {-40 85} {
    foreach ratio [bias::ratios $code $supply $temp] reference $trimmed {
        lappend drifts [expr {$ratio / $reference - 1.0}]
    }
}

set spread {}
foreach ratio $reset {lappend spread [expr {$ratio - 1.0}]}

puts [format "code = %d" $code]
puts [format "err_pct = %.3f" [expr {100.0 * [trim::worst_error $trimmed]}]]
puts [format "spread_pct = %.3f" [expr {100.0 * [wave::largest_magnitude $spread]}]]
puts [format "drift_pct = %.3f" [expr {100.0 * [wave::largest_magnitude $drifts]}]]
