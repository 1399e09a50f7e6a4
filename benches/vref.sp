* dulbq VREF bench: both integrators dump the settle step's charge into VREF, then VDD steps by 20 mV
.include cells/dulbq.spice
.include cells/caps_units.spice
.include benches/pins.spice

.param vdd=1.8
.param narrow=0
.param fs={4e6/(1+3*narrow)}
.param vcm=0.6
.param step=0.4
.param preroll=12
.param supply_step=20m
.param tquiet={(preroll+8)/fs+ceil(4u*fs)/fs}
.param tsupply={tquiet+0.25/fs}
.param tstop={tquiet+ceil(4u*fs)/fs+2n}

* VIN makes the settle bench's input swing for one phase 2, whose start dumps ca times 0.7 V
* into VREF through r1's reset switch, in the direction that the follower cannot source. It
* moves while its switch is open. VIN and the feedback otherwise rest at vcm, so the filter
* carries no charge before the step and returns to rest after it, with v1 back at vcm.
.param swing={step*(units_ci1+units_cd)/(units_ca+units_cb)}
.param tin={preroll/fs+30n}

* SUPPLIES AND REFERENCES
* The bias block's own supply current is read through Vbias.
Vdd vdd 0 pwl(0 {vdd} {tsupply} {vdd} {tsupply+1n} {vdd+supply_step})
Vbias vdd vdd_bias 0
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50

* CLOCK, MODE AND RESET TRIM CODE 1000
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {0.5/fs-1n} {1/fs})
Rclk clk_src clk 50
Xpins narrow trim3 trim2 trim1 trim0 reset_pins level={narrow} supply={vdd}

* INPUT STEP AND FEEDBACK
Vin_src vin_src 0 pwl(0 {vcm} {tin} {vcm} {tin+1n} {vcm+swing} {tin+1/fs} {vcm+swing} {tin+1/fs+1n} {vcm})
Rin vin_src vin 1k
Vfb fb_src 0 {vcm}
Rfb fb_src fb 200

* FIRST INTEGRATOR, LOADED BY THE SECOND
Xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
Xbias vdd_bias 0 narrow trim3 trim2 trim1 trim0 ib1 ib2 vref vrefa bias
Xint1 vdd 0 vin fb v1 vcm p1 p1b p2 p2b p1e p2e ib1 vref vrefa dulbq_int1
Xint2 vdd 0 v1 v2 vcm p1 p1b p2 p2b p1e p2e ib2 vref vrefa dulbq_int2
Cload v2 0 1p

* TIMES FOR THE MEASURES
Vwin_fs win_fs 0 {fs}
Vwin_pre win_pre 0 {preroll}
Vwin_sup win_sup 0 {tsupply}
Vwin_stop win_stop 0 {tstop}
Vwin_step win_step 0 {supply_step}

.ic v(v1)={vcm} v(v2)={vcm}
.option method=gear
.tran {1/(250*fs)} {tstop}
.control
set num_threads=1
save v(vref) v(vrefa) i(vbias) v(win_fs) v(win_pre) v(win_sup) v(win_stop) v(win_step)
run

let fs = v(win_fs)[0]
let half = 0.5/fs
let preroll = v(win_pre)[0]
let t_supply = v(win_sup)[0]
let supply_step = v(win_step)[0]
let t_last = floor((v(win_stop)[0] - 1n)*fs)/fs

* Each phase is read at the clock edge that ends it, while the reset switch is still closed for
* the clock generator's delay. Both nodes are at rest again before the supply step.
let t_rest = preroll/fs
let t_edge = t_rest + half
let t_end = t_edge + half
let t_quiet = floor(t_supply*fs)/fs
let t_from = t_quiet - 4/fs
meas tran rest find v(vref) at=$&t_rest
meas tran vref_v find v(vref) at=$&t_quiet
meas tran vrefa_v find v(vrefa) at=$&t_quiet
meas tran bias_a avg i(vbias) from=$&t_from to=$&t_quiet
let bias_ua = bias_a*1e6
print vref_v vrefa_v bias_ua

* STEP
let dev = abs(v(vref) - rest)
meas tran dev_max max dev from=$&t_edge to=$&t_end
meas tran dev_end find dev at=$&t_end
let vref_ripple_mv = dev_max*1e3
print vref_ripple_mv
* A phase that ends more than 1 mV off reports a recovery of 100 us, far beyond any phase.
let vref_recovery_ns = 1e5
if dev_end < 1m
  let vref_recovery_ns = 0
  if dev_max > 1m
    let t_back = 1e30
    meas tran t_back when dev=1m cross=LAST from=$&t_edge to=$&t_end
    if t_back < 1
      let vref_recovery_ns = (t_back - t_edge)*1e9
    end
  end
end
print vref_recovery_ns

* PHASE ENDS
* Every phase from two periods before the step up to the supply step.
let vref_end_err_mv = 0
let t_phase = t_rest - 4*half
while t_phase < t_quiet + half/2
  meas tran vref_at find v(vref) at=$&t_phase
  let err = abs(vref_at - rest)*1e3
  if err > vref_end_err_mv
    let vref_end_err_mv = err
  end
  let t_phase = t_phase + half
end
print vref_end_err_mv

* SUPPLY STEP
* Both nodes are read at rest before the step and at the end of the run.
meas tran vref_after find v(vref) at=$&t_last
meas tran vrefa_after find v(vrefa) at=$&t_last
let vref_supply_mv = (vref_after - vref_v)*1e3
let vrefa_supply_mv = (vrefa_after - vrefa_v)*1e3
let vref_supply_db = db(abs(vref_supply_mv)/(supply_step*1e3) + 1e-12)
print vref_supply_mv vrefa_supply_mv vref_supply_db
.endc
.end
