# Worst op-amp figures over the four loads: lowest gain, GBW, margin and headroom, highest
# junction bias and supply current.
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
# Rounded first, so that a junction at exactly zero bias is not printed as -0.0000.
set forward [wave::highest [figures::values $text well_forward_ [concat $loads {ib_a1 ib_a2 ib_b1 ib_b2}]]]
puts [format "well_forward_v = %.4f" [expr {round($forward * 1e4) / 1e4}]]
puts [format "supply_ua = %.2f" [wave::highest [figures::values $text supply_ua_ $loads]]]
