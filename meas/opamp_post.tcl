# Worst op-amp figures over the four loads: lowest gain, GBW, margin and headroom.
source [file join [file dirname [info script]] figures.tcl]

set text [figures::log [file join $env(SIGNOFF_DIR) run.log]]
set loads {xint1 xhold1 xint2 xhold2}

set margins {}
foreach phase [figures::values $text phase_ $loads] {lappend margins [expr {180.0 + $phase}]}
set unity {}
foreach frequency [figures::values $text unity_ $loads] {lappend unity [expr {$frequency / 1e6}]}

puts [format "dc_gain_db = %.3f" [wave::lowest [figures::values $text gain_ $loads]]]
puts [format "gbw_mhz = %.3f" [wave::lowest $unity]]
puts [format "pm_deg = %.3f" [wave::lowest $margins]]
puts [format "tail_vsd_v = %.4f" [wave::lowest [figures::values $text tail_vsd_ $loads]]]
puts [format "replica_vsd_v = %.4f" [wave::lowest [figures::values $text replica_vsd_ $loads]]]
puts [format "null_vov_v = %.4f" [wave::lowest [figures::values $text null_vov_ $loads]]]
