# Start-up bench: bias and both op-amps, all nodes at 0 V, supply ramped from 0 V in 10 us.
# The trim code is the one the trim search picks for this process at 27 C and 1.8 V.
source [file join [file dirname [info script]] bias_runs.tcl]
source [file join [file dirname [info script]] .. meas startup.tcl]

set supply $env(SIGNOFF_VDD)
set narrow $env(SIGNOFF_NARROW)
set target [expr {$narrow ? 2.5e-6 : 10e-6}]
set ramp 10e-6
set stop 40e-6
set code [bias::search_code]

# DECK
set deck "* bias start-up, code $code, $supply V, $env(SIGNOFF_TEMP) C, narrow $narrow\n[bias::header]\n"
append deck ".include $env(SIGNOFF_NETLIST)\n.temp $env(SIGNOFF_TEMP)\n"
append deck "Vdd vdd 0 pwl(0 0 $ramp $supply)\n"
append deck "Vnarrow narrow_src 0 pwl(0 0 $ramp [expr {$narrow * $supply}])\nRnarrow narrow_src narrow 1k\n"
append deck [bias::trim_pins $code $supply $ramp]
append deck {
Xbias vdd 0 narrow t3 t2 t1 t0 s1 s2 bias
Vout1 a1 s1 0
Vout2 a2 s2 0
Xamp1 vdd 0 0 0 o1 a1 opamp
Xamp2 vdd 0 0 0 o2 a2 opamp
Co1 o1 0 1p
Co2 o2 0 1p
}

# The start-up branch is the kick device and its sense leg; both are read once started.
set kick @m.xbias.xm10.msky130_fd_pr__pfet_01v8\[id\]
set sense @m.xbias.xm5.msky130_fd_pr__pfet_01v8\[id\]
append deck ".option method=gear\n.tran 5n $stop 0 20n uic\n.control\nset num_threads=1\n"
append deck "save i(vout1) i(vout2) $kick $sense\nrun\n"
append deck "let start_branch = abs($kick) + abs($sense)\n"
append deck "set wr_singlescale\nset wr_vecnames\nwrdata startup.txt i(vout1) i(vout2) start_branch\n.endc\n.end\n"

set old [pwd]
cd $env(SIGNOFF_DIR)
bias::run startup $deck
cd $old

# MEASURE
set data [wave::read [file join $env(SIGNOFF_DIR) startup.txt]]
lassign [startup::measure $data {i(vout1) i(vout2)} $target $ramp] start failed
set branch [lindex [wave::column $data start_branch] end]
puts [format "code = %d" $code]
puts [format "start_branch_pct = %.4f" [expr {100.0 * $branch / $target}]]
if {$failed} {
    puts "t_start_us = 1000"
} else {
    puts [format "t_start_us = %.3f" [expr {$start * 1e6}]]
}
