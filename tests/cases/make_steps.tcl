# Writes the settle cases: a 0.4 V and a 0.126 V step, 10 ns time constant, phase 1 from
# 100 ns to 1.3 us, its early phase ending 2 ns before it. An optional kick
# lands after the early phase, as charge injection does. Run from the project root: tclsh tests/cases/make_steps.tcl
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
if {[info exists argv0] && [file tail $argv0] eq "make_steps.tcl"} {
    write_step tests/cases/step_good.txt 0.4
    write_step tests/cases/step_small.txt 0.126
}
