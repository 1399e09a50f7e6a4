package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model.tcl]
source [file join $root model icarus.tcl]
set scratch [file join [temporaryDirectory] model]
file mkdir $scratch

# HELPERS
proc read_text {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

proc sine {n k amplitude {offset 0.0} {phase 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        lappend samples [expr {$offset + $amplitude * sin(2 * $pi * $k * $i / $n + $phase)}]
    }
    return $samples
}

proc add {a b} {
    set result {}
    foreach x $a y $b {lappend result [expr {$x + $y}]}
    return $result
}

# Seeded Gaussian samples by Box-Muller on Tcl's own generator.
proc gaussian {n sigma seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1)}]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {$sigma * sqrt(-2 * log(1 - rand())) * cos(2 * $pi * rand())}]
    }
    return $result
}

# A step of the op-amp bench: kicked against its direction at each edge, then a ramp at the
# given slew down to low, and back up at the other slew.
proc step_record {fall rise} {
    set times {}
    set values {}
    set v 0.9
    for {set i 0} {$i <= 4400} {incr i} {
        set t [expr {$i * 0.5e-9}]
        if {$t < 100e-9} {
            set v 0.9
        } elseif {$t < 102e-9} {
            set v 1.2
        } elseif {$t < 1.1e-6} {
            set v [expr {max(0.3, 1.2 - $fall * ($t - 102e-9))}]
        } elseif {$t < 1.102e-6} {
            set v 0.0
        } else {
            set v [expr {min(0.9, $rise * ($t - 1.102e-6))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Gain at w (radians per clock) of the LDI biquad with op-amps of gain 1/g, from the charge
# balance of each integrator's summing node at the end of its transfer:
#   integrator 1, phase 1:  D1 y1 = N1 y1' + ca u - cb y2'
#   integrator 2, phase 2:  D2 y2 = N2 y2' + cc y1
# with D1 = ci1 + cd + g (ci1 + cd + ca + cb + cp), N1 = ci1 + g (ci1 + cp), D2 = ci2 + g (ci2 + cc + cp),
# N2 = ci2 + g (ci2 + cp), and ' one clock earlier. So H = ca cc / ((D1 - N1/z)(D2 - N2/z) + cb cc/z).
proc finite_gain_db {g w {cp 0.1e-12}} {
    set unit 248.65e-15
    foreach name {ci1 ca cb cd ci2 cc} units {9 4 4 5 11 3} {set $name [expr {$units * $unit}]}
    set d1 [expr {$ci1 + $cd + $g * ($ci1 + $cd + $ca + $cb + $cp)}]
    set n1 [expr {$ci1 + $g * ($ci1 + $cp)}]
    set d2 [expr {$ci2 + $g * ($ci2 + $cc + $cp)}]
    set n2 [expr {$ci2 + $g * ($ci2 + $cp)}]
    set zr [expr {cos($w)}]
    set zi [expr {-sin($w)}]
    set ar [expr {$d1 - $n1 * $zr}]
    set ai [expr {-$n1 * $zi}]
    set br [expr {$d2 - $n2 * $zr}]
    set bi [expr {-$n2 * $zi}]
    set re [expr {$ar * $br - $ai * $bi + $cb * $cc * $zr}]
    set im [expr {$ar * $bi + $ai * $br + $cb * $cc * $zi}]
    return [expr {20 * log10($ca * $cc / hypot($re, $im))}]
}

proc model_gain_db {parameters} {
    set path [file join $::scratch tone_model.txt]
    icarus::run tone_tb $parameters $path
    set data [wave::read $path]
    return [model::gain_db [wave::column $data vin] [wave::column $data vout] 4]
}

# CAPACITOR ARRAYS
test model-caps-1 {the committed arrays count 9 4 4 5 11 3 units of 11 x 11 um} -body {
    set caps [model::capacitors [read_text [file join $root cells caps1.spice]][read_text [file join $root cells caps2.spice]]]
    lmap name {ci1 ca cb cd ci2 cc w l} {dict get $caps $name}
} -result {9 4 4 5 11 3 11.0 11.0}

test model-caps-2 {a unit on a foreign plate pair is refused} -body {
    set text [read_text [file join $root cells caps1.spice]][read_text [file join $root cells caps2.spice]]
    model::capacitors [string map {"XCca_2 ca_t ca_b" "XCca_2 ca_t cb_b"} $text]
} -returnCodes error -match glob -result {*XCca_2 joins ca_t cb_b*}

test model-caps-3 {a unit of another size is refused} -body {
    set text [read_text [file join $root cells caps1.spice]][read_text [file join $root cells caps2.spice]]
    model::capacitors [string map {"XCcc_3 cc_t cc_b sky130_fd_pr__cap_mim_m3_1 W=11.0" "XCcc_3 cc_t cc_b sky130_fd_pr__cap_mim_m3_1 W=12.0"} $text]
} -returnCodes error -match glob -result {*XCcc_3 is W, L = 12.0 11.0*}

test model-caps-4 {a netlist without caps2 is refused} -body {
    model::capacitors [read_text [file join $root cells caps1.spice]]
} -returnCodes error -match glob -result {*no complete subcircuit caps2*}

test model-caps-5 {continuation lines are joined} -body {
    set text ".subckt caps1 ci1_t ci1_b ca_t ca_b cb_t cb_b cd_t cd_b\n"
    foreach {name plates} {a ci1 b ca c cb d cd} {
        append text "X$name ${plates}_t ${plates}_b sky130_fd_pr__cap_mim_m3_1\n+ W=11.0 L=11.0\n"
    }
    append text ".ends\n.subckt caps2 ci2_t ci2_b cc_t cc_b\nXe ci2_t ci2_b sky130_fd_pr__cap_mim_m3_1 W=11.0 L=11.0\n"
    append text "Xf cc_t cc_b sky130_fd_pr__cap_mim_m3_1 W=11.0 L=11.0\nXg cc_t cc_b sky130_fd_pr__cap_mim_m3_1 W=11.0 L=11.0\n.ends\n"
    lmap name {ci1 ca cb cd ci2 cc} {dict get [model::capacitors $text] $name}
} -result {1 1 1 1 1 2}

# DRAWN OR SCHEMATIC
test model-core-1 {the schematic op-amp is not taken for an extracted one, a renumbered one is} -body {
    set schematic [read_text [file join $root cells opamp.spice]]
    set count -1
    set renumbered {}
    foreach line [split $schematic \n] {
        if {[regsub {^X\S+} $line "X[incr count]" line]} {}
        lappend renumbered $line
    }
    list [model::extracted $schematic $schematic opamp] [model::extracted [join $renumbered \n] $schematic opamp]
} -result {0 1}

# BLOCK RUN FIGURES
test model-figure-1 {a printed figure is read} -body {
    model::figure "a0_db = 7.527493e+01\ngbw_hz = 3.8e7\n" a0_db 20 200
} -result 7.527493e+01

test model-figure-2 {a missing figure stops} -body {
    model::figure "a0_db = 7.527493e+01\n" gbw_hz 1e5 1e10
} -returnCodes error -result {figures: gbw_hz was not printed}

test model-figure-3 {a garbled figure stops} -body {
    model::figure "gbw_hz = nan\n" gbw_hz 1e5 1e10
} -returnCodes error -result {figures: gbw_hz reads 'nan', not a number}

test model-figure-4 {a figure outside its range stops} -body {
    model::figure "a0_db = 1e30\n" a0_db 20 200
} -returnCodes error -match glob -result {*a0_db = 1e30 lies outside 20 to 200*}

# STEP
test model-slew-1 {a ramp after a kick reads its slope, falling and rising} -body {
    lassign [step_record 20e6 40e6] times values
    list [format %.4g [model::slew $times $values 100e-9 0.9 0.3]] \
        [format %.4g [model::slew $times $values 1.1e-6 0.3 0.9]]
} -result {2e+07 4e+07}

test model-slew-2 {the slower step is picked, falling slower} -body {
    lassign [step_record 20e6 40e6] times values
    format %.4g [model::step_slew $times $values 100e-9 1e-6 0.6]
} -result 2e+07

test model-slew-3 {the slower step is picked, rising slower} -body {
    lassign [step_record 40e6 20e6] times values
    format %.4g [model::step_slew $times $values 100e-9 1e-6 0.6]
} -result 2e+07

test model-slew-4 {a step that falls short stops} -body {
    lassign [step_record 20e6 40e6] times values
    model::step_slew $times $values 100e-9 1e-6 0.3
} -returnCodes error -match glob -result {*not down by 0.300 V*}

# NOISE
test model-noise-1 {the floor is the power mean of the density over frequency in the band} -body {
    set frequencies {1e5 1e6 2e6 3e6 1e7}
    set densities [list 9e-8 1e-8 [expr {sqrt(3) * 1e-8}] [expr {sqrt(5) * 1e-8}] 2e-8]
    format %.4e [model::noise_floor $frequencies $densities 1e6 3e6]
} -result [format %.4e [expr {sqrt(3) * 1e-8}]]

test model-noise-2 {a band with fewer than two densities stops} -body {
    model::noise_floor {1e5 1e6 5e6} {9e-8 4e-8 3e-8} 4e6 4e7
} -returnCodes error -match glob -result {*fewer than two*}

test model-flicker-1 {a 1/f density over a white floor gives back its coefficient} -body {
    set frequencies {}
    set densities {}
    foreach f {1e3 2e3 5e3 1e4 2e4 5e4 1e5 2e5} {
        lappend frequencies $f
        lappend densities [expr {sqrt(3e-10 / $f + 25e-9 ** 2)}]
    }
    format %.4e [model::flicker $frequencies $densities 25e-9 1e3 2e5]
} -result 3.0000e-10

test model-flicker-2 {a density at the white floor has no flicker} -body {
    model::flicker {1e3 1e4 1e5} {25e-9 25e-9 25e-9} 25e-9 1e3 2e5
} -result 0.0

# SPECTRUM
test model-gain-1 {half the amplitude reads -6.02 dB, inverted too} -body {
    set input [sine 80 4 0.25 0.6]
    list [format %.4f [model::gain_db $input [sine 80 4 0.125 0.6 0.4] 4]] \
        [format %.4f [model::gain_db $input [sine 80 4 -0.125 0.6] 4]] \
        [format %.4f [model::gain_db [sine 80 4 0.125 0.6] $input 4]]
} -result {-6.0206 -6.0206 6.0206}

test model-sndr-1 {a tone 60 dB above an in-band tone, with DC and an out-of-band tone ignored} -body {
    set samples [add [sine 16384 163 0.25 0.6] [sine 16384 400 0.25e-3]]
    set samples [add $samples [sine 16384 2000 0.1]]
    format %.3f [model::sndr_db $samples 163 819]
} -result 60.000

test model-sndr-2 {white noise of known power} -body {
    # sigma 1 mV over 16384 samples puts 819/8192 of its power in bins 1 to 819.
    set samples [add [sine 16384 163 0.25] [gaussian 16384 1e-3 7]]
    set expected [expr {10 * log10(0.25 ** 2 / 2 / (1e-6 * 819 / 8192.0))}]
    expr {abs([model::sndr_db $samples 163 819] - $expected) < 0.3}
} -result 1

test model-sndr-3 {a record that is no power of two is refused} -body {
    model::sndr_db [sine 1000 10 0.25] 10 50
} -returnCodes error -match glob -result {*not a power of two*}

test model-hd3-1 {a third harmonic 60 dB under the tone, either phase} -body {
    set samples [add [sine 20 1 0.25 0.6] [sine 20 3 0.25e-3 0.0 1.0]]
    list [format %.3f [model::harmonic_db $samples 1 3]] \
        [format %.3f [model::harmonic_db [add [sine 20 1 -0.25 0.6] [sine 20 3 -0.25e-3]] 1 3]]
} -result {-60.000 -60.000}

test model-hd3-2 {the second harmonic is not read as the third} -body {
    expr {[model::harmonic_db [add [sine 20 1 0.25] [sine 20 2 0.025]] 1 3] < -200}
} -result 1

test model-hd3-3 {a record with no tone fails} -body {
    model::harmonic_db [lrepeat 20 0.6] 1 3
} -returnCodes error -match glob -result {*no tone in bin 1*}

test model-density-1 {a 1/f density is read between points in log frequency} -body {
    set frequencies {1e3 1e4 1e5 1e6}
    set densities {4 3 2 1}
    list [model::density_at $frequencies $densities 1e3] [format %.3f [model::density_at $frequencies $densities 3.16227766e5]] \
        [model::density_at $frequencies $densities 1e6]
} -result {4.0 1.500 1.0}

test model-density-2 {a frequency outside the run fails} -body {
    model::density_at {1e3 1e4} {2 1} 1e6
} -returnCodes error -match glob -result {*no noise density at 1e6 Hz}

test model-density-3 {densities add in power, point by point} -body {
    model::power_sum {3 0.6} {4 0.8}
} -result {5.0 1.0}

test model-density-4 {densities on different grids fail} -body {
    model::power_sum {3 4} {4}
} -returnCodes error -match glob -result {*do not share a grid}

test model-err-1 {the difference is the same in both orders} -body {
    list [format %.4f [model::err_db -3.0321 -3.0413]] [format %.4f [model::err_db -3.0413 -3.0321]]
} -result {0.0092 0.0092}

# MODEL IN ICARUS
# Settling is taken out of the finite-gain tests by a GBW and a slew far above the clock's needs.
test model-icarus-1 {with a near-ideal op-amp the model gives the capacitor ratios' -3.025 dB} -body {
    set gain [model_gain_db {A0_DB 200 GBW_HZ 1e12 SLEW_V_PER_S 1e12}]
    list [format %.4f $gain] [expr {abs($gain - [finite_gain_db 1e-10 [expr {acos(-1) / 10}]]) < 0.0005}]
} -result {-3.0255 1}

test model-icarus-2 {an A0 of 40 dB moves the gain at fc as the finite-gain integrators predict} -body {
    set w [expr {acos(-1) / 10}]
    set expected [expr {[finite_gain_db 0.01 $w] - [finite_gain_db 1e-10 $w]}]
    set shift [expr {[model_gain_db {A0_DB 40 GBW_HZ 1e12 SLEW_V_PER_S 1e12}] \
        - [model_gain_db {A0_DB 200 GBW_HZ 1e12 SLEW_V_PER_S 1e12}]}]
    list [expr {$expected < -0.3}] [expr {abs($shift - $expected) < 0.005}]
} -result {1 1}

test model-icarus-3 {kT/C alone gives the SNDR that the charge noise predicts} -body {
    # Each switched capacitor adds kT C of charge at its sampling and at its transfer, into
    # integrator 1 (ca, cb, cd) or integrator 2 (cc). Their in-band power at VOUT follows from
    # the same charge balance as finite_gain_db, with g set by the default A0 of 74 dB.
    set n 16384
    set kt [expr {1.380649e-23 * 300.15}]
    set unit 248.65e-15
    set g [expr {10 ** (-74 / 20.0)}]
    set cp 0.1e-12
    foreach name {ci1 ca cb cd ci2 cc} units {9 4 4 5 11 3} {set $name [expr {$units * $unit}]}
    set d1 [expr {$ci1 + $cd + $g * ($ci1 + $cd + $ca + $cb + $cp)}]
    set n1 [expr {$ci1 + $g * ($ci1 + $cp)}]
    set d2 [expr {$ci2 + $g * ($ci2 + $cc + $cp)}]
    set n2 [expr {$ci2 + $g * ($ci2 + $cp)}]
    set q1 [expr {2 * $kt * ($ca + $cb + $cd)}]
    set q2 [expr {2 * $kt * $cc}]
    set power 0.0
    for {set k 1} {$k <= 819} {incr k} {
        set w [expr {2 * acos(-1) * $k / $n}]
        set ar [expr {$d1 - $n1 * cos($w)}]
        set ai [expr {$n1 * sin($w)}]
        set br [expr {$d2 - $n2 * cos($w)}]
        set bi [expr {$n2 * sin($w)}]
        set re [expr {$ar * $br - $ai * $bi + $cb * $cc * cos($w)}]
        set im [expr {$ar * $bi + $ai * $br - $cb * $cc * sin($w)}]
        set den [expr {$re * $re + $im * $im}]
        if {$k == 163} continue
        set power [expr {$power + 2.0 / $n * ($q1 * $cc * $cc + $q2 * ($ar * $ar + $ai * $ai)) / $den}]
    }
    set expected [expr {10 * log10(0.25 ** 2 / 2 / $power)}]
    set path [file join $::scratch sndr_model.txt]
    icarus::sndr {NOISE_V_RTHZ 0 GBW_HZ 1e12 SLEW_V_PER_S 1e12} $path
    set sndr [model::sndr_db [wave::column [wave::read $path] vout] 163 819]
    list [expr {$expected > 66 && $expected < 72}] [expr {abs($sndr - $expected) < 0.4}]
} -result {1 1}

test model-icarus-5 {op-amp flicker alone gives the SNDR that its 1/f density predicts} -body {
    # Each op-amp's slow input error e adds (ca + cb + cd) e of charge to integrator 1, or cc e to
    # integrator 2, in every transfer. A density kf/f puts kf/k into bin k of the record. Kelvin
    # zero silences kT/C.
    set n 16384
    set kf 3.84e-10
    set unit 248.65e-15
    set g [expr {10 ** (-74 / 20.0)}]
    set cp 0.1e-12
    foreach name {ci1 ca cb cd ci2 cc} units {9 4 4 5 11 3} {set $name [expr {$units * $unit}]}
    set d1 [expr {$ci1 + $cd + $g * ($ci1 + $cd + $ca + $cb + $cp)}]
    set n1 [expr {$ci1 + $g * ($ci1 + $cp)}]
    set d2 [expr {$ci2 + $g * ($ci2 + $cc + $cp)}]
    set n2 [expr {$ci2 + $g * ($ci2 + $cp)}]
    set power 0.0
    for {set k 1} {$k <= 819} {incr k} {
        set w [expr {2 * acos(-1) * $k / $n}]
        set ar [expr {$d1 - $n1 * cos($w)}]
        set ai [expr {$n1 * sin($w)}]
        set br [expr {$d2 - $n2 * cos($w)}]
        set bi [expr {$n2 * sin($w)}]
        set re [expr {$ar * $br - $ai * $bi + $cb * $cc * cos($w)}]
        set im [expr {$ar * $bi + $ai * $br - $cb * $cc * sin($w)}]
        set den [expr {$re * $re + $im * $im}]
        if {$k == 163} continue
        set q1 [expr {($ca + $cb + $cd) ** 2 * $kf / $k}]
        set q2 [expr {$cc * $cc * $kf / $k}]
        set power [expr {$power + ($q1 * $cc * $cc + $q2 * ($ar * $ar + $ai * $ai)) / $den}]
    }
    set expected [expr {10 * log10(0.25 ** 2 / 2 / $power)}]
    set path [file join $::scratch sndr_model.txt]
    icarus::sndr [list TEMP_C -273.15 NOISE_V_RTHZ 0 FLICKER_V2 $kf GBW_HZ 1e12 SLEW_V_PER_S 1e12] $path
    set sndr [model::sndr_db [wave::column [wave::read $path] vout] 163 819]
    list [expr {$expected > 57 && $expected < 63}] [expr {abs($sndr - $expected) < 1.0}]
} -result {1 1}

test model-icarus-6 {a gain flat over the swing gives no distortion, one that falls at an end does} -body {
    set path [file join $::scratch sndr_model.txt]
    set sdr {}
    foreach low {74 40} {
        icarus::sndr [list NOISE 0 A0_DB 74 A0_LOW_DB $low A0_HIGH_DB 74] $path
        lappend sdr [model::sndr_db [wave::column [wave::read $path] vout] 163 819]
    }
    list [expr {[lindex $sdr 0] > 150}] [expr {[lindex $sdr 1] < 60}]
} -result {1 1}

test model-icarus-4 {GBW and slew follow the bias law in both modes} -setup {
    set bench [makeFile {
`timescale 1ns/1ps
module law_tb;
    logic narrow = 1'b0;
    logic [3:0] trim = 4'b1000;
    real vout;
    dulbq_model #(.GBW_HZ(40e6), .SLEW_V_PER_S(25e6)) wide_ref (.clk(1'b0), .narrow(narrow), .trim(trim), .vin(0.6), .vcm(0.6), .vout(vout));
    dulbq_model #(.GBW_HZ(10e6), .SLEW_V_PER_S(6e6), .REF_NARROW(1)) narrow_ref (.clk(1'b0), .narrow(narrow), .trim(trim), .vin(0.6), .vcm(0.6), .vout());
    initial begin
        #1 $display("%.4g %.4g %.4g %.4g", wide_ref.ibias_a, wide_ref.gbw_hz, wide_ref.slew_v_per_s, narrow_ref.gbw_hz);
        narrow = 1'b1;
        #1 $display("%.4g %.4g %.4g %.4g", wide_ref.ibias_a, wide_ref.gbw_hz, wide_ref.slew_v_per_s, narrow_ref.gbw_hz);
        trim = 4'b0000;
        #1 $display("%.4g %.4g %.4g %.4g", wide_ref.ibias_a, wide_ref.gbw_hz, wide_ref.slew_v_per_s, narrow_ref.gbw_hz);
        $finish;
    end
endmodule
} law_tb.sv]
} -body {
    set image [file join $::scratch law_tb.vvp]
    exec iverilog -g2012 -Wall -s law_tb -o $image $bench [file join $root model dulbq_model.sv]
    lrange [split [exec vvp -n $image] \n] 0 2
} -result {{1e-05 4e+07 2.5e+07 4e+07} {2.5e-06 1e+07 6.25e+06 1e+07} {3.809e-06 1.524e+07 9.523e+06 1.524e+07}}

test model-icarus-7 {integrator 2's GBW acts on its own} -body {
    set ideal [model_gain_db {A0_DB 200 GBW_HZ 1e12 SLEW_V_PER_S 1e12}]
    set slow_second [model_gain_db {A0_DB 200 GBW_HZ 1e12 GBW2_HZ 4e6 SLEW_V_PER_S 1e12}]
    set slow_both [model_gain_db {A0_DB 200 GBW_HZ 4e6 GBW2_HZ 4e6 SLEW_V_PER_S 1e12}]
    list [expr {abs($slow_second - $ideal) > 0.01}] [expr {abs($slow_both - $slow_second) > 0.01}]
} -result {1 1}

# BENCH
# ngspice is replaced by a script that prints a chosen op-amp log, so the bench meets a
# missing or garbled block-run figure without simulating.
proc run_bench {opamp_log} {
    global root
    set fake [file join $::scratch fake_bin]
    file mkdir $fake
    set script [file join $fake ngspice]
    set out [open $script w]
    puts $out "#!/usr/bin/env tclsh"
    puts $out [list set opamp_log $opamp_log]
    puts $out {
        set in [open [lindex $argv end] r]
        set title [gets $in]
        close $in
        if {[string match "*capacitor unit*" $title]} {puts "cunit_ff = 248.6"} else {puts $opamp_log}
    }
    close $out
    file attributes $script -permissions 0755
    set netlist [file join $::scratch netlist.spice]
    set out [open $netlist w]
    foreach cell {bias opamp caps1 caps2} {puts $out [read_text [file join $root cells $cell.spice]]}
    close $out
    set saved [array get ::env]
    array set ::env [list PATH $fake:$::env(PATH) SIGNOFF_NARROW 0 SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 \
        SIGNOFF_TEMP 27 SIGNOFF_DIR $::scratch SIGNOFF_HEADER $netlist SIGNOFF_NETLIST $netlist]
    set here [pwd]
    cd $root
    set status [catch {exec tclsh benches/model.tcl 2>@1} message]
    cd $here
    array unset ::env
    array set ::env $saved
    return [list $status $message]
}

test model-bench-1 {a block run that prints no GBW stops the bench} -body {
    run_bench "a0_db = 75.3"
} -match glob -result {1 {*model: figures: gbw_hz was not printed*}}

test model-bench-2 {a garbled gain stops the bench} -body {
    run_bench "a0_db = 7.5.3\ngbw_hz = 3.8e7"
} -match glob -result {1 {*model: figures: a0_db reads '7.5.3', not a number*}}

file delete -force $scratch
cleanupTests
