# Synthetic records for the measurement tests, written at test time.

# Settle record: a step of 10 ns time constant, phase 1 from 100 ns to 1.3 us, its early
# phase ending 2 ns before it. An optional kick lands after the early phase, as charge
# injection does.
proc write_step {path step {kick 0.0}} {
    set out [open $path w]
    puts $out "time v(v1) v(p1) v(p1e)"
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set p1 [expr {($t >= 100e-9 && $t < 1300e-9) ? 1.8 : 0.0}]
        set p1e [expr {($t >= 100.5e-9 && $t < 1298e-9) ? 1.8 : 0.0}]
        set v [expr {$t < 101e-9 ? 0.2 : 0.2 + $step * (1 - exp(-($t - 101e-9) / 10e-9))}]
        if {$t >= 1298.5e-9} {set v [expr {$v + $kick}]}
        puts $out [format "%.4e %.9f %.1f %.1f" $t $v $p1 $p1e]
    }
    close $out
}

# Op-amp bench log: each figure of the four loads, the loads in the given order, so the same
# values land on other loads when the order is reversed. Extra lines are appended as given.
proc write_opamp_log {path loads {extra ""}} {
    set values {
        gain_ {75.2 74.1 76.0 74.9}
        unity_ {4.3e7 4.6e7 4.2e7 4.4e7}
        phase_ {-95.0 -75.0 -92.0 -101.5}
        tail_vsd_ {0.61 0.60 0.62 0.63}
        replica_vsd_ {0.53 0.55 0.52 0.54}
        null_vov_ {0.007 -0.02 0.01 0.0}
        well_forward_ {-0.0001 0.0 -0.2 -0.35}
        supply_ua_ {229.5 229.46 229.6 229.52}
    }
    set out [open $path w]
    puts $out "Circuit: opamp loop gain at the four integrator loads\n"
    dict for {prefix numbers} $values {
        foreach load $loads number $numbers {
            if {$load ne ""} {puts $out [format "%s%s = %e" $prefix $load $number]}
        }
    }
    foreach net {ib_a1 ib_a2 ib_b1 ib_b2} {puts $out [format "well_forward_%s = %e" $net -1.0]}
    puts -nonewline $out $extra
    close $out
}
