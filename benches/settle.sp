* dulbq settle bench: first integrator, 0.4 V output step, integrating phase held four clock periods
.include cells/dulbq.spice
.include cells/caps_units.spice
.include benches/pins.spice

.param vdd=1.8
.param narrow=0
.param direction=1
* clock_narrow picks the clock apart from the bias. It differs from narrow only between the two
* steps of a mode change.
.param clock_narrow={narrow}
.param fs={4e6/(1+3*clock_narrow)}
.param vcm=0.6
.param step={0.4*direction}
.param preroll=12
.param hold={4/fs}
.param tstep={(preroll+0.5)/fs+30n}
.param tphase={(preroll+1)/fs}
.param tstop={tphase+hold+30n}

* The steps come 30 ns into phase 2, after phase 1 has opened every switch.
* Input and feedback levels follow the capacitor ratios. Before the step the damped integrator
* rests at vcm - step; the step then moves it exactly to vcm in one phase. A negative direction
* steps down from vcm + 0.4 V.
.param rest_level={-step*units_cd/(units_ca+units_cb)}
.param step_level={step*units_ci1/(units_ca+units_cb)}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50

* CLOCK: preroll periods, then phase 1 held for the hold time
Vclk_run clk_mid 0 pulse(0 {vdd} 0 1n 1n {0.5/fs-1n} {1/fs} {preroll+1})
Vclk_hold clk_src clk_mid pulse(0 {vdd} {tphase} 1n 1n {hold} {3*hold} 1)
Rclk clk_src clk 50

* MODE AND RESET TRIM CODE 1000
Xpins narrow trim3 trim2 trim1 trim0 reset_pins level={narrow} supply={vdd}
Vstep step_target 0 {step}

* INPUT AND FEEDBACK STEPS
* The feedback source stands in for integrator 2's output.
Vin_src vin_src 0 pwl(0 {vcm+rest_level} {tstep} {vcm+rest_level} {tstep+1n} {vcm+step_level})
Rin vin_src vin 1k
Vfb_src fb_src 0 pwl(0 {vcm-rest_level} {tstep} {vcm-rest_level} {tstep+1n} {vcm-step_level})
Rfb fb_src fb 200

* FIRST INTEGRATOR, LOADED BY THE SECOND
Xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
Xbias vdd 0 narrow trim3 trim2 trim1 trim0 ib1 ib2 vref vrefa bias
Xint1 vdd 0 vin fb v1 vcm p1 p1b p2 p2b p1e p2e ib1 vref vrefa dulbq_int1
Xint2 vdd 0 v1 v2 vcm p1 p1b p2 p2b p1e p2e ib2 vref vrefa dulbq_int2
Cload v2 0 1p

.ic v(v1)={vcm-step} v(v2)=0.6
.tran {1/(1000*fs)} {tstop}
.control
set num_threads=1
save v(v1) v(p1) v(p1e) v(step_target)
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(v1) v(p1) v(p1e) v(step_target)
.endc
.end
