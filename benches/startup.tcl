# Start-up bench: bias and both op-amps, all nodes at 0 V, supply ramped from 0 V in 10 us
# unless a ramp parameter (seconds) is given. The trim code is the one the trim search picks for
# this process at 27 C and 1.8 V.
source [file join [file dirname [info script]] bias_runs.tcl]
source [file join [file dirname [info script]] .. meas startup.tcl]

set supply $env(SIGNOFF_VDD)
set narrow $env(SIGNOFF_NARROW)
set target [expr {$narrow ? 2.5e-6 : 10e-6}]
set ramp [expr {[info exists env(SIGNOFF_RAMP)] ? $env(SIGNOFF_RAMP) : 10e-6}]
set stop [expr {$ramp + 30e-6}]
set tstep [expr {max(5e-9, $ramp / 2000.0)}]
set code [bias::search_code]

# DECK
set deck "* bias start-up, code $code, $supply V, $env(SIGNOFF_TEMP) C, narrow $narrow\n[bias::header]\n"
append deck ".include $env(SIGNOFF_NETLIST)\n.temp $env(SIGNOFF_TEMP)\n"
append deck "Vdd vdd 0 pwl(0 0 $ramp $supply)\n"
append deck [bias::fixture $code $supply $narrow $ramp]

# The kick device is judged by its source-gate voltage, read from nets because a drawn bias
# has its devices renumbered.
append deck ".option method=gear\n.tran $tstep $stop 0 [expr {4 * $tstep}] uic\n.control\nset num_threads=1\n"
append deck "save i(vout1) i(vout2) v(vdd) v(xbias.sense)\nrun\n"
append deck "let kick_vsg = v(vdd) - v(xbias.sense)\n"
append deck "set wr_singlescale\nset wr_vecnames\nwrdata startup.txt i(vout1) i(vout2) kick_vsg\n.endc\n.end\n"

set old [pwd]
cd $env(SIGNOFF_DIR)
bias::run startup $deck
cd $old

# MEASURE
set data [wave::read [file join $env(SIGNOFF_DIR) startup.txt]]
lassign [startup::measure $data {i(vout1) i(vout2)} $target $ramp] start failed
set kick_vsg [lindex [wave::column $data kick_vsg] end]
puts [format "code = %d" $code]
puts [format "kick_vsg_v = %.4f" $kick_vsg]
if {$failed} {
    puts "t_start_us = 1000"
} else {
    puts [format "t_start_us = %.3f" [expr {$start * 1e6}]]
}
