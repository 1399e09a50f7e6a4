# Corner-tone gain from the tone bench's record: 4 whole periods of fs/20, 20 samples each.
source [file join [file dirname [info script]] tone.tcl]

set dir $env(SIGNOFF_DIR)
set data [wave::read [file join $dir tone.txt]]
lassign [tone::gains_db $data v(xdut.p2) $env(SIGNOFF_VDD) v(vsrc) v(vout) 80 {4}] gain
puts [format "gain_fc_db = %.4f" $gain]
