source [file join [file dirname [info script]] settle.tcl]

set data [wave::read [file join $env(SIGNOFF_DIR) settle.txt]]
set step [lindex [wave::column $data v(step_target)] 0]
lassign [settle::measure $data v(v1) v(p1) v(p1e) $env(SIGNOFF_VDD) $step] settle_time moved
puts [format "t_settle_ns = %.2f" [expr {$settle_time * 1e9}]]
