# Passband and stopband gains from one period of fc/4 (80 samples): fc/4 in bin 1, 4 fc in bin 16.
source [file join [file dirname [info script]] tone.tcl]

set dir $env(SIGNOFF_DIR)
set data [wave::read [file join $dir response.txt]]
lassign [tone::gains_db $data v(xdut.p2) $env(SIGNOFF_VDD) v(vsrc) v(vout) 80 {1 16}] passband stopband
puts [format "gain_pb_db = %.4f" $passband]
puts [format "gain_sb_db = %.4f" $stopband]
