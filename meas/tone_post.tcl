# Corner-tone gain from the tone bench's record: 2 whole periods of fs/20, 20 samples each.
source [file join [file dirname [info script]] tone.tcl]

set dir $env(SIGNOFF_DIR)
set data [wave::read [file join $dir tone.txt]]
lassign [tone::gains_db $data v(xdut.p2) $env(SIGNOFF_VDD) v(vsrc) v(vout) 40 {2}] gain
puts [format "gain_fc_db = %.4f" $gain]

# SWITCH STRESS
# Each switch as its instance line in the filter: the cell and its ports' vectors. Inner nets of
# a bootstrapped switch are read under the instance's own path.
source [file join [file dirname [info script]] stress.tcl]
set switches {
    xint1.xca_in bootsw {v(vin) v(xdut.xint1.ca_b) v(xdut.p2) v(xdut.p2b) v(vdd) v(vss)}
    xint1.xcb_fb bootsw {v(vout) v(xdut.xint1.cb_b) v(xdut.p1) v(xdut.p1b) v(vdd) v(vss)}
    xint1.xcd_fb bootsw {v(xdut.v1) v(xdut.xint1.cd_b) v(xdut.p1) v(xdut.p1b) v(vdd) v(vss)}
    xint2.xcc_in bootsw {v(xdut.v1) v(xdut.xint2.cc_b) v(xdut.p1) v(xdut.p1b) v(vdd) v(vss)}
    xint1.xca_cm tgate {v(vcm) v(xdut.xint1.ca_b) v(xdut.p1) v(xdut.p1b) v(vdd) v(vss)}
    xint1.xcb_cm tgate {v(vcm) v(xdut.xint1.cb_b) v(xdut.p2) v(xdut.p2b) v(vdd) v(vss)}
    xint1.xcd_cm tgate {v(vcm) v(xdut.xint1.cd_b) v(xdut.p2) v(xdut.p2b) v(vdd) v(vss)}
    xint2.xcc_cm tgate {v(vcm) v(xdut.xint2.cc_b) v(xdut.p2) v(xdut.p2b) v(vdd) v(vss)}
    xint1.xr1_ref nsw {v(xdut.xint1.r1) v(xdut.vref) v(xdut.p2e) v(vss)}
    xint1.xr1_sum nsw {v(xdut.xint1.r1) v(xdut.xint1.sum1) v(xdut.p1e) v(vss)}
    xint2.xr2_ref nsw {v(xdut.xint2.r2) v(xdut.vref) v(xdut.p1e) v(vss)}
    xint2.xr2_sum nsw {v(xdut.xint2.r2) v(xdut.xint2.sum2) v(xdut.p2e) v(vss)}
}
set inner {gate top bot pass mid}

# A switch added to the filter but not to the table above would go unjudged.
foreach cell {bootsw tgate nsw} {
    set placed [stress::count_instances [file join cells dulbq.spice] $cell]
    set listed [llength [lsearch -all -exact $switches $cell]]
    if {$placed != $listed} {
        error "tone: cells/dulbq.spice places $placed $cell, the stress table lists $listed"
    }
}

# Judged over the recorded tone periods, after the start from the initial conditions.
set record [wave::read [file join $dir switches.txt]]
set from [lindex [wave::column $record v(win0)] 0]
set terminal {}
set forward {}
foreach {instance cell vectors} $switches {
    lassign [stress::cell [file join cells $cell.spice] $cell] ports devices
    set nets {}
    foreach port $ports vector $vectors {dict set nets $port $vector}
    if {$cell eq "bootsw"} {
        foreach net $inner {dict set nets $net v(xdut.$instance.$net)}
    }
    lassign [stress::worst $record $devices $nets $from] across bias across_at bias_at
    lappend terminal $across
    lappend forward $bias
    puts [format "%s: %.4f V across %s, %.4f V forward at %s" $instance $across $across_at $bias $bias_at]
}
puts [format "stress_v = %.4f" [wave::highest $terminal]]
puts [format "forward_v = %.4f" [wave::highest $forward]]

# CLOCKS AND THE PHASE-1 STEP
set clocks {v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2) v(xdut.p2b) v(xdut.p2e) v(xdut.p2eb)}
set peak [tone::peak $record $clocks $from]
puts [format "clock_peak_v = %.4f" $peak]
puts [format "clock_peak_pct = %.3f" [expr {100.0 * $peak / $env(SIGNOFF_VDD)}]]
lassign [tone::phase1_step $record v(vout) v(xdut.p1) $env(SIGNOFF_VDD) $from] step settle
puts [format "phase1_step_mv = %.2f" [expr {1e3 * abs($step)}]]
puts [format "phase1_settle_ns = %.2f" [expr {1e9 * $settle}]]
