# Output error of the stepped integrator at the end of an ordinary phase, for the bias and clock
# of one side of a mode change.
source [file join [file dirname [info script]] settle.tcl]

set data [wave::read [file join $env(SIGNOFF_DIR) settle.txt]]
set step [lindex [wave::column $data v(step_target)] 0]
set error [settle::phase_error $data v(v1) v(p1) v(p1e) $env(SIGNOFF_VDD) $step]
puts [format "mode_err_pct = %.3f" [expr {100.0 * $error}]]
