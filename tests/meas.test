package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas tone.tcl]
source [file join $root meas settle.tcl]
source [file join $root meas trim.tcl]
set cases [file join $root tests cases]
source [file join $cases records.tcl]

# HELPERS
proc write_wave {path names rows} {
    set out [open $path w]
    puts $out [join $names " "]
    foreach row $rows {puts $out [join $row " "]}
    close $out
}

# The source is stored sparsely, so its linear interpolation reads about 0.001 dB off.
# A clocked record: phase 2 is high in the second half of each period. The output holds
# gain * source(end of phase 2) while phase 2 is high and falls back to 0.6 V in phase 1,
# so a sample taken at the wrong edge of phase 2 reads a flat line.
proc clocked_record {path gain phase} {
    set pi [expr {acos(-1)}]
    set period 250e-9
    set tone [expr {1.0 / (20 * $period)}]
    set rows {}
    for {set k 0} {$k < 120} {incr k} {
        set start [expr {$k * $period}]
        set end [expr {$start + $period}]
        set held [expr {0.6 + $gain * 0.25 * sin(2 * $pi * $tone * ($end - 1e-9) + $phase)}]
        foreach {offset p2 out} [list 0 0 0.6 124e-9 0 0.6 126e-9 1.8 $held 249e-9 1.8 $held 249.9e-9 0 $held] {
            set t [expr {$start + $offset}]
            set source [expr {0.6 + 0.25 * sin(2 * $pi * $tone * $t)}]
            lappend rows [list $t $source $out $p2]
        }
    }
    write_wave $path {time v(vsrc) v(vout) v(xdut.p2)} $rows
}

# TONE
test tone-bin-1 {amplitude and phase of a known sine} -body {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < 80} {incr n} {
        lappend samples [expr {0.3 * cos(2 * $pi * 4 * $n / 80.0 + 0.7) + 0.6}]
    }
    lassign [tone::bin $samples 4] amplitude phase
    list [format %.6f $amplitude] [format %.6f $phase]
} -result {0.300000 0.700000}

test tone-bin-2 {a negated sine turns the phase by pi} -body {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < 80} {incr n} {
        lappend samples [expr {-0.3 * cos(2 * $pi * 4 * $n / 80.0 + 0.7)}]
    }
    format %.6f [lindex [tone::bin $samples 4] 1]
} -result [format %.6f [expr {0.7 - acos(-1)}]]

test tone-bin-3 {a bin beyond half the record is refused} -body {
    tone::bin {1 2 3 4} 2
} -returnCodes error -match glob -result {*does not fit*}

test tone-gain-1 {half gain reads -6.02 dB at the end of phase 2} -setup {
    set path [makeFile {} half.txt]
    clocked_record $path 0.5 0.3
} -body {
    set gain [lindex [tone::gains_db [wave::read $path] v(xdut.p2) 1.8 v(vsrc) v(vout) 80 4] 0]
    expr {abs($gain + 6.0206) < 0.005}
} -result 1

test tone-gain-2 {unity gain with a phase shift reads 0 dB} -setup {
    set path [makeFile {} unity.txt]
    clocked_record $path 1.0 -1.2
} -body {
    set gain [lindex [tone::gains_db [wave::read $path] v(xdut.p2) 1.8 v(vsrc) v(vout) 80 4] 0]
    expr {abs($gain) < 0.005}
} -result 1

test tone-gain-3 {too short a record is refused} -setup {
    set path [makeFile {} short.txt]
    clocked_record $path 1.0 0.0
} -body {
    tone::gains_db [wave::read $path] v(xdut.p2) 1.8 v(vsrc) v(vout) 200 10
} -returnCodes error -match glob -result {*200 are needed*}

# WAVEFORM FILES
test wave-read-1 {a missing file fails with its name} -body {
    wave::read [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*no waveform file*no_such_wave.txt*}

test wave-read-2 {a non-number in a row fails} -body {
    wave::read [file join $cases garbled_value.txt]
} -returnCodes error -match glob -result {*is not a number*}

test wave-read-3 {a short row fails} -body {
    wave::read [file join $cases garbled_width.txt]
} -returnCodes error -match glob -result {*fields, expected 3*}

test wave-read-4 {a record without names fails} -body {
    wave::read [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test wave-read-5 {an empty file fails} -body {
    wave::read [file join $cases empty.txt]
} -returnCodes error -match glob -result {*too few*}

test wave-read-6 {an absent vector is named} -body {
    set path [makeFile {} step_columns.txt]
    write_step $path 0.4
    wave::column [wave::read $path] v(vout)
} -returnCodes error -match glob -result {*no vector 'v(vout)'*}

# WORST OF
test worst-1 {lowest in both orders} -body {
    list [wave::lowest {3.5 -1.25 2}] [wave::lowest {2 -1.25 3.5}]
} -result {-1.25 -1.25}

test worst-2 {highest in both orders} -body {
    list [wave::highest {3.5 -1.25 2}] [wave::highest {2 -1.25 3.5}]
} -result {3.5 3.5}

test worst-3 {largest magnitude keeps its sign, both orders} -body {
    list [wave::largest_magnitude {0.2 -0.7 0.5}] [wave::largest_magnitude {0.5 -0.7 0.2}]
} -result {-0.7 -0.7}

test worst-4 {worst trim error over outputs and modes, both orders} -body {
    list [trim::worst_error {1.02 0.95 1.01}] [trim::worst_error {1.01 0.95 1.02}]
} -result {0.050000000000000044 0.050000000000000044}

test worst-5 {an empty list fails} -body {
    wave::highest {}
} -returnCodes error -match glob -result {*no values*}

# SETTLE

test settle-1 {a 0.4 V step with 10 ns time constant settles to 0.1% in 70.3 ns} -body {
    set path [makeFile {} step_good.txt]
    write_step $path 0.4
    set data [wave::read $path]
    format %.1f [expr {1e9 * [lindex [settle::measure $data v(v1) v(p1) v(p1e) 1.8 0.4] 0]}]
} -output "step_v = 0.4000\n" -result 70.3

test settle-1a {charge injection after the early phase is not counted} -setup {
    set path [makeFile {} kicked.txt]
    write_step $path 0.4 0.002
} -body {
    format %.1f [expr {1e9 * [lindex [settle::measure [wave::read $path] v(v1) v(p1) v(p1e) 1.8 0.4] 0]}]
} -output "step_v = 0.4000\n" -result 70.3

test settle-2 {a 0.126 V step is refused} -body {
    set path [makeFile {} step_small.txt]
    write_step $path 0.126
    settle::measure [wave::read $path] v(v1) v(p1) v(p1e) 1.8 0.4
} -output "step_v = 0.1260\n" -returnCodes error -match glob -result {*moved 0.1260 V, not 0.4000 V*}

test settle-3 {a step of the wrong sign is refused} -setup {
    set path [makeFile {} negative.txt]
    write_step $path -0.4
} -body {
    settle::measure [wave::read $path] v(v1) v(p1) v(p1e) 1.8 0.4
} -output "step_v = -0.4000\n" -returnCodes error -match glob -result {*moved -0.4000 V*}

test settle-4 {a falling 0.4 V step settles in the same 70.3 ns} -setup {
    set path [makeFile {} falling.txt]
    write_step $path -0.4
} -body {
    format %.1f [expr {1e9 * [lindex [settle::measure [wave::read $path] v(v1) v(p1) v(p1e) 1.8 -0.4] 0]}]
} -output "step_v = -0.4000\n" -result 70.3

# PHASE-1 STEP AND CLOCK PEAK
# Phase 1 is high in the second half of each 250 ns period and crosses mid-supply on the sample
# at 124.5 ns. There VOUT jumps by the period's kick and decays with a 5 ns time constant, so it
# settles to 1 mV of a 50 mV kick in 5 ns * ln(50) = 19.56 ns.
proc phase1_record {path kicks} {
    set rows {}
    set k 0
    foreach kick $kicks {
        set start [expr {$k * 250e-9}]
        for {set i 0} {$i < 500} {incr i} {
            set t [expr {$start + $i * 0.5e-9}]
            set p1 [expr {$i >= 250 && $i < 498 ? 1.8 : ($i == 249 ? 0.9 : 0.0)}]
            set out 0.6
            if {$i >= 249} {set out [expr {0.6 + $kick * exp(-($t - $start - 124.5e-9) / 5e-9)}]}
            lappend rows [list $t $out $p1 [expr {1.8 - $p1}]]
        }
        incr k
    }
    write_wave $path {time v(vout) v(p1) v(p2)} $rows
}

test phase1-1 {a 50 mV kick with 5 ns time constant settles to 1 mV in 19.6 ns} -setup {
    set path [makeFile {} phase1_one.txt]
    phase1_record $path {0.05 0.05}
} -body {
    lassign [tone::phase1_step [wave::read $path] v(vout) v(p1) 1.8 0] step settle
    format "%.1f %.1f" [expr {1e3 * $step}] [expr {1e9 * $settle}]
} -result {50.0 19.6}

test phase1-2 {the larger kick is kept with its sign, both orders} -setup {
    set first [makeFile {} phase1_up.txt]
    set second [makeFile {} phase1_down.txt]
    phase1_record $first {0.02 -0.08}
    phase1_record $second {-0.08 0.02}
} -body {
    lmap path [list $first $second] {
        lassign [tone::phase1_step [wave::read $path] v(vout) v(p1) 1.8 0] step settle
        format "%.1f %.1f" [expr {1e3 * $step}] [expr {1e9 * $settle}]
    }
} -result {{-80.0 21.9} {-80.0 21.9}}

test phase1-3 {phases before the record window are left out} -setup {
    set path [makeFile {} phase1_window.txt]
    phase1_record $path {0.3 0.01 0.01}
} -body {
    lassign [tone::phase1_step [wave::read $path] v(vout) v(p1) 1.8 250e-9] step
    format %.1f [expr {1e3 * $step}]
} -result 10.0

test phase1-4 {a record with no phase 1 after the window fails} -setup {
    set path [makeFile {} phase1_none.txt]
    phase1_record $path {0.05}
} -body {
    tone::phase1_step [wave::read $path] v(vout) v(p1) 1.8 300e-9
} -returnCodes error -match glob -result {*no whole phase 1*}

test phase1-5 {a missing clock vector fails} -setup {
    set path [makeFile {} phase1_noclock.txt]
    phase1_record $path {0.05}
} -body {
    tone::phase1_step [wave::read $path] v(vout) v(xdut.p1) 1.8 0
} -returnCodes error -match glob -result {*xdut.p1*}

test peak-1 {highest of several vectors after the window, both orders} -setup {
    set path [makeFile {} peak.txt]
    write_wave $path {time v(a) v(b)} {{0 2.5 0} {1e-9 1.79 1.81} {2e-9 1.8 1.7}}
} -body {
    list [tone::peak [wave::read $path] {v(a) v(b)} 1e-9] [tone::peak [wave::read $path] {v(b) v(a)} 1e-9] \
        [tone::peak [wave::read $path] {v(b) v(a)} 0]
} -result {1.81 1.81 2.5}

test peak-2 {a window past the record fails} -setup {
    set path [makeFile {} peak_late.txt]
    write_wave $path {time v(a)} {{0 1.0} {1e-9 1.1}}
} -body {
    tone::peak [wave::read $path] {v(a)} 5e-9
} -returnCodes error -match glob -result {*no samples of v(a)*}

# ERROR AT THE END OF AN ORDINARY PHASE
# An ordinary phase 1 from 100 ns, whose early phase falls at 210 ns, then a held phase from
# 350 ns to 1340 ns. The output starts at 0.2 V on the held phase's rise, which crosses
# mid-supply on a sample, and moves by step with time constant tau. At 350 + 110 - 1 ns it is
# exp(-109 / tau) short of its final value.
proc held_record {path step tau {first 1}} {
    set out [open $path w]
    puts $out "time v(v1) v(p1) v(p1e)"
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set p1 0.0
        set p1e 0.0
        if {$first && $t > 100e-9 && $t < 212e-9} {set p1 1.8}
        if {$first && $t > 100.5e-9 && $t < 210e-9} {set p1e 1.8}
        if {$t > 350e-9 && $t < 1345e-9} {set p1 1.8}
        if {$i == 700} {set p1 0.9}
        if {$t > 351e-9 && $t < 1340e-9} {set p1e 1.8}
        set v [expr {$t < 350e-9 ? 0.2 : 0.2 + $step * (1 - exp(-($t - 350e-9) / $tau))}]
        puts $out [format "%.4e %.9f %.2f %.2f" $t $v $p1 $p1e]
    }
    close $out
}

test mode-1 {a 50 ns time constant leaves 11.30% at the end of a 110 ns phase} -setup {
    set path [makeFile {} held_slow.txt]
    held_record $path 0.4 50e-9
} -body {
    format %.2f [expr {100 * [settle::phase_error [wave::read $path] v(v1) v(p1) v(p1e) 1.8 0.4]}]
} -result 11.30

test mode-2 {a falling step reads the same error} -setup {
    set path [makeFile {} held_falling.txt]
    held_record $path -0.4 50e-9
} -body {
    format %.2f [expr {100 * [settle::phase_error [wave::read $path] v(v1) v(p1) v(p1e) 1.8 -0.4]}]
} -result 11.30

test mode-3 {a 25 ns time constant leaves 1.28%} -setup {
    set path [makeFile {} held_fast.txt]
    held_record $path 0.4 25e-9
} -body {
    format %.2f [expr {100 * [settle::phase_error [wave::read $path] v(v1) v(p1) v(p1e) 1.8 0.4]}]
} -result 1.28

test mode-4 {an output that moves against the step fails} -setup {
    set path [makeFile {} held_wrong.txt]
    held_record $path -0.4 25e-9
} -body {
    settle::phase_error [wave::read $path] v(v1) v(p1) v(p1e) 1.8 0.4
} -returnCodes error -match glob -result {*moved the output -0.4000 V against a 0.4000 V step}

test mode-5 {a record without an ordinary phase fails} -setup {
    set path [makeFile {} held_alone.txt]
    held_record $path 0.4 25e-9 0
} -body {
    settle::phase_error [wave::read $path] v(v1) v(p1) v(p1e) 1.8 0.4
} -returnCodes error -match glob -result {*no ordinary phase*}

# TRIM SEARCH
# Synthetic ladder: R = 1 + step * code, I = 1/R^2 (falling) or the mirror image (rising).
# The target lies 0.9 of a step above code 5, so the nearest code is 6; a plain successive
# approximation stops at 5.
proc ladder_ratios {direction target_code code} {
    set step 0.022
    set index [expr {$direction eq "falling" ? $code : 15 - $code}]
    set target_index [expr {$direction eq "falling" ? $target_code : 15 - $target_code}]
    set current [expr {1.0 / pow(1 + $step * $index, 2)}]
    set target [expr {1.0 / pow(1 + $step * $target_index, 2)}]
    return [list [expr {$current / $target}] [expr {1.002 * $current / $target}]]
}

test trim-1 {falling ladder, target 0.9 step above code 5} -body {
    lindex [trim::search [list ladder_ratios falling 5.9]] 0
} -result 6

test trim-2 {rising ladder, target 0.9 step above code 5} -body {
    lindex [trim::search [list ladder_ratios rising 5.9]] 0
} -result 6

test trim-3 {target 0.1 step above code 9 keeps code 9} -body {
    lindex [trim::search [list ladder_ratios falling 9.1]] 0
} -result 9

test trim-4 {target past the last code stops at the end} -body {
    lindex [trim::search [list ladder_ratios falling 17.0]] 0
} -result 15

cleanupTests

# OP-AMP POST
source [file join $root meas figures.tcl]

proc run_opamp_post {loads {extra ""}} {
    set dir [makeDirectory opamp_run]
    write_opamp_log [file join $dir run.log] $loads $extra
    set ::env(SIGNOFF_DIR) $dir
    return [exec tclsh [file join $::root meas opamp_post.tcl]]
}

set opamp_worst "dc_gain_db = 74.100\ngbw_mhz = 42.000\npm_deg = 78.500\ntail_vsd_v = 0.6000\nreplica_vsd_v = 0.5200\nnull_vov_v = -0.0200\nwell_forward_v = 0.0000\nsupply_ua = 229.60"

test opamp-post-1 {worst of the four loads, one order} -body {
    run_opamp_post {xint1 xhold1 xint2 xhold2}
} -result $opamp_worst

test opamp-post-2 {worst of the four loads, the loads in reverse order} -body {
    run_opamp_post {xhold2 xint2 xhold1 xint1}
} -result $opamp_worst

test opamp-post-3 {a figure that is not a number fails} -body {
    run_opamp_post {xint1 xhold1 xint2 xhold2} "phase_xhold2 = nan\n"
} -returnCodes error -match glob -result {*phase_xhold2 reads 'nan'*}

test opamp-post-4 {a load with no figures fails} -body {
    run_opamp_post {xint1 xhold1 xint2 {}}
} -returnCodes error -match glob -result {*phase_xhold2 was not printed*}

test figures-1 {the last printed value wins} -body {
    figures::value "gain = 1\nother = 3\ngain = 2.5\n" gain
} -result 2.5

test figures-2 {a missing log fails with its name} -body {
    figures::log [file join $cases no_such_run.log]
} -returnCodes error -match glob -result {*no simulation log*no_such_run.log*}

test wave-read-7 {nan in a waveform fails} -setup {
    set path [makeFile "time v(a)\n0 0.1\n1e-9 nan\n2e-9 0.2" nan.txt]
} -body {
    wave::read $path
} -returnCodes error -match glob -result {*'nan' is not a number*}

# START-UP
source [file join $root meas startup.tcl]

proc startup_record {path first second} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.1e-6}]
        set a [expr {$t < 10e-6 ? 0.0 : [lindex $first 0] * (1 - exp(-($t - 10e-6) / [lindex $first 1]))}]
        set b [expr {$t < 10e-6 ? 0.0 : [lindex $second 0] * (1 - exp(-($t - 10e-6) / [lindex $second 1]))}]
        lappend rows [list $t $a $b]
    }
    write_wave $path {time i(vout1) i(vout2)} $rows
}

# With time constants of 0.5 and 1 us the outputs reach 2% after 2.0 and 3.9 us, on a 0.1 us grid.
test startup-1 {the slower output sets the time, first order} -setup {
    set path [makeFile {} startup_a.txt]
    startup_record $path {10e-6 0.5e-6} {10e-6 1e-6}
} -body {
    lassign [startup::measure [wave::read $path] {i(vout1) i(vout2)} 10e-6 10e-6] time failed
    list [format %.1f [expr {$time * 1e6}]] $failed
} -result {3.9 0}

test startup-2 {the slower output sets the time, other order} -setup {
    set path [makeFile {} startup_b.txt]
    startup_record $path {10e-6 1e-6} {10e-6 0.5e-6}
} -body {
    lassign [startup::measure [wave::read $path] {i(vout1) i(vout2)} 10e-6 10e-6] time failed
    list [format %.1f [expr {$time * 1e6}]] $failed
} -result {3.9 0}

test startup-3 {a dead bias is refused although it never moves} -setup {
    set path [makeFile {} startup_dead.txt]
    startup_record $path {1e-12 1e-6} {10e-6 1e-6}
} -body {
    lindex [startup::measure [wave::read $path] {i(vout1) i(vout2)} 10e-6 10e-6] 1
} -output "i(vout1) ends at 1e-12 A, outside 30% of 1e-05 A\n" -result 1
