set root [pwd]
source [file join $root meas model.tcl]
source [file join $root model icarus.tcl]

proc fail {message} {
    regsub {^model: } $message {} message
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_NARROW SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {fail "$name is not set"}
}
if {$env(SIGNOFF_NARROW) ni {0 1 0.0 1.0}} {fail "narrow is '$env(SIGNOFF_NARROW)', not 0 or 1"}
set narrow [expr {int($env(SIGNOFF_NARROW))}]
set dir $env(SIGNOFF_DIR)
set fs [expr {4e6 / (1 + 3 * $narrow)}]
set seed 1
set seeds {1 2 3}

# Runs a deck from the project root, where the fixtures' own includes resolve, and returns its log.
proc spice {name deck} {
    global dir root
    set path [file join $dir $name.sp]
    set out [open $path w]
    puts $out $deck
    close $out
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice failed on $name.sp ($message), see $log"
    }
    set text [figures::log $log]
    if {[regexp -line {^.*([Ee]rror|[Aa]borted|[Tt]imestep too small).*$} $text line]} {
        fail "ngspice reported '$line' in $log"
    }
    return $text
}

set header ".include $env(SIGNOFF_HEADER)"
set netlist ".include $env(SIGNOFF_NETLIST)"

# CAPACITOR ARRAYS AND THE CORE
if {[catch {
    set text [figures::log $env(SIGNOFF_NETLIST)]
    set caps [model::capacitors $text]
    set core extracted
    foreach cell {bias opamp} {
        if {![model::extracted $text [figures::log [file join $root cells $cell.spice]] $cell]} {set core schematic}
    }
} message]} {fail $message}

# UNIT CAPACITOR AT THIS CORNER
set deck "* model bench: one capacitor unit\n$header\n"
append deck "Vunit top 0 dc 0 ac 1\n"
append deck "XCunit top 0 sky130_fd_pr__cap_mim_m3_1 W=[dict get $caps w] L=[dict get $caps l]\n"
append deck ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
append deck "let cunit_ff = 1e15*imag(-i(vunit))/(2*pi*1e6)\nprint cunit_ff\n.endc\n.end\n"
if {[catch {model::figure [spice unit $deck] cunit_ff 100 1000} cunit_ff]} {fail $cunit_ff}
set cunit [expr {$cunit_ff * 1e-15}]

# OPEN LOOP
# The op-amp's loop is opened in series at inn, loaded by cf, cin and cout. The servo rests the
# output at VCM with a 1e9 s time constant that keeps it out of the AC result.
proc open_loop {inp ib} {
    return [string map [list @INP $inp @IB $ib] {
Xop vdd 0 @INP inn out @IB opamp
Cfb out sum {cf}
Cin sum 0 {cin+cpar}
Cout out 0 {cout}
Rsum sum 0 1e12
Gservo 0 hold out cm 1m
Rhold hold 0 1meg
Chold hold 0 1k
Eservo servo sum hold 0 1
Vinject inn servo dc 0 ac 1
}]
}

# OP-AMP BLOCK RUNS
# Both op-amps hang on one bias block. The first runs in opamp_ac's open loop with integrator 1's
# integrating load, for the gain and the input-referred noise. The second is integrator 1 in its
# integrating phase, stepped 0.6 V down and back through ca and cb, for the slew.
set hold [expr {1e-6 * (1 + 3 * $narrow)}]
set edge 100e-9
set step_out 0.6
set step_in [expr {$step_out * ([dict get $caps ci1] + [dict get $caps cd]) / ([dict get $caps ca] + [dict get $caps cb])}]
set deck "* model bench: op-amp gain, noise and slew with integrator 1's load\n$header\n$netlist\n"
append deck ".include [file join $root benches pins.spice]\n"
append deck [string map [list @OPEN_LOOP1@ [open_loop quiet ib1] @CUNIT $cunit @CI1 [dict get $caps ci1] @CD [dict get $caps cd] \
    @CA [dict get $caps ca] @CB [dict get $caps cb] @CC [dict get $caps cc] @EDGE $edge \
    @UP [expr {$edge + $hold}] @STEP $step_in] {
.param cunit=@CUNIT cpar=0.1p cwire=0.05p cv1=1p
.param cf={(@CI1+@CD)*cunit} cin={(@CA+@CB)*cunit} cout={@CC*cunit+cv1+cwire}
.option sparse

Vdd vdd 0 {vdd}
Xpins narrow trim3 trim2 trim1 trim0 reset_pins level={narrow} supply={vdd}
Xbias vdd 0 narrow trim3 trim2 trim1 trim0 ib1 ib2 vref vrefa bias
Vcm cm 0 0.6

* OPEN LOOP
* The input sits on VREFA through a bench filter far below the band, so .noise gives the op-amp's
* own noise. The reference's noise is common to the inputs and the resets and cancels in the
* charge transfer, all but VREFA against VREF, which is run on its own below.
Rquiet vrefa quiet 1meg
Cquiet quiet 0 1
@OPEN_LOOP1@
* INTEGRATING PHASE
* The summing node's DC comes through 10 Gohm from a servo that rests the output at 0.9 V and
* stays put during the steps.
Xstep vdd 0 vrefa ssum sout ib2 opamp
Cfs sout ssum {cf}
Cins sdrive ssum {cin}
Cps ssum 0 {cpar}
Couts sout 0 {cout}
Vstep sstep 0 pwl(0 0 @EDGE 0 {@EDGE+1n} @STEP @UP @STEP {@UP+1n} 0)
Rstep sstep sdrive 50
Vrest rest 0 0.9
Gset 0 sset sout rest 1m
Rset sset 0 1meg
Cset sset 0 1k
Rdc ssum sset 10g
}]
set stop [expr {$edge + 2 * $hold}]
append deck ".control\nset num_threads=1\nop\nac dec 40 1 1g\n"
append deck "let a0_db = 1e30\nlet gbw_hz = 1e30\n"
append deck "let gain = db(v(out)/v(inn))\nmeas ac a0_db find gain at=10\nmeas ac gbw_hz when gain=0 fall=1\n"
append deck "if a0_db < 1e29\n  print a0_db\nend\nif gbw_hz < 1e29\n  print gbw_hz\nend\n"
append deck "noise v(out) vinject dec 20 1k 1g\nsetplot noise1\nlet density = inoise_spectrum\n"
append deck "set wr_singlescale\nset wr_vecnames\nwrdata [file join $dir noise.txt] density\n"
append deck "noise v(vrefa,vref) vinject dec 20 1k 1g\nsetplot noise3\nlet density = onoise_spectrum\n"
append deck "wrdata [file join $dir refnoise.txt] density\n"
foreach {name level} {a0_low_db 0.35 a0_high_db 0.85} {
    append deck "alter vcm dc=$level\nac lin 1 10 10\nlet $name = db(v(out)/v(inn))\nprint $name\n"
}
append deck "alter vcm dc=0.6\n"
append deck "tran [expr {1 / (500 * $fs)}] $stop\nwrdata [file join $dir step.txt] v(sout)\n.endc\n.end\n"
set text [spice opamp $deck]

if {[catch {
    set a0_db [model::figure $text a0_db 20 200]
    set gbw_hz [model::figure $text gbw_hz 1e5 1e10]
    set noise [wave::read [file join $dir noise.txt]]
    set a0_low_db [model::figure $text a0_low_db 20 200]
    set a0_high_db [model::figure $text a0_high_db 20 200]
    set frequencies [wave::column $noise frequency]
    set own [wave::column $noise density]
    set reference [wave::column [wave::read [file join $dir refnoise.txt]] density]
    set densities [model::power_sum $own $reference]
    set noise_v_rthz [model::noise_floor $frequencies $densities $fs $gbw_hz]
    set noise_1khz [model::density_at $frequencies $own 1e3]
    set noise_1mhz [model::density_at $frequencies $own 1e6]
    set reference_1khz [model::density_at $frequencies $reference 1e3]
    set reference_1mhz [model::density_at $frequencies $reference 1e6]
    set flicker_v2 [model::flicker $frequencies $densities $noise_v_rthz 1e3 [expr {$fs / 20}]]
    set step [wave::read [file join $dir step.txt]]
    set slew_v_per_s [model::step_slew [wave::column $step time] [wave::column $step v(sout)] $edge $hold $step_out]
} message]} {fail $message}

# INTEGRATOR 2'S OP-AMP
# Its own open loop with integrator 2's integrating load, for its GBW.
set deck "* model bench: op-amp GBW with integrator 2's load\n$header\n$netlist\n"
append deck ".include [file join $root benches pins.spice]\n"
append deck [string map [list @OPEN_LOOP2@ [open_loop vrefa ib2] @CUNIT $cunit @CI2 [dict get $caps ci2] @CC [dict get $caps cc]] {
.param cunit=@CUNIT cpar=0.1p cwire=0.05p
.param cf={@CI2*cunit} cin={@CC*cunit} cout={1p+cwire}

Vdd vdd 0 {vdd}
Xpins narrow trim3 trim2 trim1 trim0 reset_pins level={narrow} supply={vdd}
Xbias vdd 0 narrow trim3 trim2 trim1 trim0 ib1 ib2 vref vrefa bias
Vcm cm 0 0.6
@OPEN_LOOP2@}]
append deck ".control\nset num_threads=1\nop\nac dec 40 1 1g\nlet gbw2_hz = 1e30\n"
append deck "let gain = db(v(out)/v(inn))\nmeas ac gbw2_hz when gain=0 fall=1\n"
append deck "if gbw2_hz < 1e29\n  print gbw2_hz\nend\n.endc\n.end\n"
if {[catch {model::figure [spice opamp2 $deck] gbw2_hz 1e5 1e10} gbw2_hz]} {fail $gbw2_hz}

# TRANSISTOR FILTER ON THE CORNER TONE
# One tone period from rest settles and the next is recorded. The model runs the same window from
# rest, so the start-up transient, about 0.03 dB at the end of the first period, appears on both sides.
set deck "* model bench: the filter on the corner tone\n$header\n$netlist\n"
append deck ".include [file join $root cells dulbq.spice]\n.include [file join $root benches filter_fixture.spice]\n"
append deck [string map [list @FS $fs] {
.param fs=@FS
.param ftone={fs/20}
.param settle_periods=1
.param record_periods=1
.param tstop={(settle_periods+record_periods)/ftone}
Vsrc vsrc 0 sin(0.6 0.25 {ftone})
.option method=gear
.tran {1/(250*fs)} {tstop}
}]
append deck ".control\nset num_threads=1\nsave v(vsrc) v(vout) v(xdut.p2) v(xdut.vrefa)\nop\nlet rest = v(xdut.vrefa)\nalterparam sum_rest = $&rest\nreset\nrun\n"
append deck "set wr_singlescale\nset wr_vecnames\nwrdata [file join $dir tone.txt] v(vsrc) v(vout) v(xdut.p2)\n.endc\n.end\n"
spice tone $deck
if {[catch {
    set record [wave::read [file join $dir tone.txt]]
    lassign [tone::gains_db $record v(xdut.p2) $env(SIGNOFF_VDD) v(vsrc) v(vout) 20 {1}] tone_gain_db
    set times [tone::sample_times $record v(xdut.p2) $env(SIGNOFF_VDD) 20]
    set tone_hd3_db [model::harmonic_db [tone::samples $record v(vout) $times] 1 3]
} message]} {fail $message}

# MODEL
set parameters [list NARROW $narrow TEMP_C $env(SIGNOFF_TEMP) SEED $seed CUNIT $cunit \
    A0_DB $a0_db A0_LOW_DB $a0_low_db A0_HIGH_DB $a0_high_db GBW_HZ $gbw_hz GBW2_HZ $gbw2_hz \
    SLEW_V_PER_S $slew_v_per_s NOISE_V_RTHZ $noise_v_rthz FLICKER_V2 $flicker_v2]
foreach name {ci1 ca cb cd ci2 cc} {lappend parameters [string toupper $name] [dict get $caps $name]}
if {[catch {
    icarus::run tone_tb [concat $parameters NOISE 0] [file join $dir tone_model.txt]
    set record [wave::read [file join $dir tone_model.txt]]
    set model_gain_db [model::gain_db [wave::column $record vin] [wave::column $record vout] 4]
    icarus::run tone_tb [concat $parameters NOISE 0 SETTLE 20 RECORD 20 BIN 1] [file join $dir window_model.txt]
    set record [wave::read [file join $dir window_model.txt]]
    set window_gain_db [model::gain_db [wave::column $record vin] [wave::column $record vout] 1]
    set model_hd3_db [model::harmonic_db [wave::column $record vout] 1 3]
    set sndr_seeds {}
    foreach noise_seed $seeds {
        icarus::sndr [dict replace $parameters NOISE 1 SEED $noise_seed] [file join $dir sndr_model_$noise_seed.txt]
        set record [wave::read [file join $dir sndr_model_$noise_seed.txt]]
        lappend sndr_seeds [model::sndr_db [wave::column $record vout] 163 [expr {16384 / 20}]]
    }
    set sndr_db [wave::lowest $sndr_seeds]
    icarus::sndr [concat $parameters NOISE 0] [file join $dir sdr_model.txt]
    set record [wave::read [file join $dir sdr_model.txt]]
    set sdr_db [model::sndr_db [wave::column $record vout] 163 [expr {16384 / 20}]]
} message]} {fail $message}

# FIGURES
puts "Block runs on the $core core (bias and op-amp, with integrator 1's load): a0_db, a0_low_db, a0_high_db (output at VCM, 0.25 V below and above), gbw_mhz, slew_v_us, noise_nv_rthz, flicker_nv_rthz_1khz, noise_nv_rthz_1khz, noise_nv_rthz_1mhz. With integrator 2's load: gbw2_mhz. Noise of VREFA against VREF from the same bias (estimate): ref_nv_rthz_1khz, ref_nv_rthz_1mhz."
puts "noise_nv_rthz_1khz and noise_nv_rthz_1mhz are the op-amp's own input noise. noise_nv_rthz and flicker_nv_rthz_1khz, which the model takes, add the reference's in power."
puts "Unit capacitor at this corner, counted units from the netlist: cunit_ff, units_*."
puts "Whole filter with the $core core: tone_gain_fc_db, over the second tone period from rest. Model, fed by the figures above: gain_fc_db in steady state, window_gain_fc_db over the same window as the filter, sdr_db (noise off), sndr_db."
puts "err_db compares window_gain_fc_db with tone_gain_fc_db. hd3_model_db and hd3_tone_db are the third harmonic of the same window, model and transistors."
puts "sndr_db is the worst of sndr_db_seed1 to sndr_db_seed3, the model's noise drawn from seeds [join $seeds {, }]."
puts "The noise densities are estimates from .noise: the white floor is the power mean from fs to GBW, the flicker a 1/f fit from 1 kHz to fc. The model adds kT/C and this op-amp noise. Its only distortion is the op-amp's gain over the swing."
foreach name {ci1 ca cb cd ci2 cc} {puts [format "units_%s = %d" $name [dict get $caps $name]]}
puts [format "cunit_ff = %.3f" $cunit_ff]
puts [format "a0_db = %.3f" $a0_db]
puts [format "a0_low_db = %.3f" $a0_low_db]
puts [format "a0_high_db = %.3f" $a0_high_db]
puts [format "gbw_mhz = %.3f" [expr {$gbw_hz / 1e6}]]
puts [format "gbw2_mhz = %.3f" [expr {$gbw2_hz / 1e6}]]
puts [format "slew_v_us = %.3f" [expr {$slew_v_per_s / 1e6}]]
puts [format "noise_nv_rthz = %.3f" [expr {$noise_v_rthz * 1e9}]]
puts [format "flicker_nv_rthz_1khz = %.3f" [expr {sqrt($flicker_v2 / 1e3) * 1e9}]]
puts [format "noise_nv_rthz_1khz = %.3f" [expr {$noise_1khz * 1e9}]]
puts [format "noise_nv_rthz_1mhz = %.3f" [expr {$noise_1mhz * 1e9}]]
puts [format "ref_nv_rthz_1khz = %.3f" [expr {$reference_1khz * 1e9}]]
puts [format "ref_nv_rthz_1mhz = %.3f" [expr {$reference_1mhz * 1e9}]]
puts [format "gain_fc_db = %.4f" $model_gain_db]
puts [format "window_gain_fc_db = %.4f" $window_gain_db]
puts [format "tone_gain_fc_db = %.4f" $tone_gain_db]
puts [format "err_db = %.4f" [model::err_db $window_gain_db $tone_gain_db]]
puts [format "sdr_db = %.2f" $sdr_db]
puts [format "hd3_model_db = %.2f" $model_hd3_db]
puts [format "hd3_tone_db = %.2f" $tone_hd3_db]
foreach noise_seed $seeds value $sndr_seeds {puts [format "sndr_db_seed%d = %.2f" $noise_seed $value]}
puts [format "sndr_db = %.2f" $sndr_db]
