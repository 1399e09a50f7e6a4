* dulbq tone bench: corner tone of 0.5 Vpp, output sampled at the end of phase 2
.include cells/dulbq.spice
.include benches/filter_fixture.spice

.param vdd=1.8
.param narrow=0
.param fs={4e6/(1+3*narrow)}
.param ftone={fs/20}
.param settle_periods=2
.param record_periods=2
.param tstart={settle_periods/ftone}
.param tstop={(settle_periods+record_periods)/ftone}

Vsrc vsrc 0 sin(0.6 0.25 {ftone})
Vwin0 win0 0 {tstart}
Vwin1 win1 0 {tstop}

* The switches' nets are saved for the stress figures.
.option method=gear
.tran {1/(250*fs)} {tstop}
.control
set num_threads=1
save v(vsrc) v(vout) v(xdut.p2) i(vdd) v(vdd) v(win0) v(win1)
save v(vss) v(vin) v(vcm) v(xdut.vref) v(xdut.vrefa) v(xdut.v1) v(xdut.p1) v(xdut.p1b) v(xdut.p2b) v(xdut.p1e) v(xdut.p2e) v(xdut.p1eb) v(xdut.p2eb)
save v(xdut.xint1.ca_b) v(xdut.xint1.cb_b) v(xdut.xint1.cd_b) v(xdut.xint2.cc_b)
save v(xdut.xint1.r1) v(xdut.xint1.sum1) v(xdut.xint2.r2) v(xdut.xint2.sum2)
save v(xdut.xint1.xca_in.gate) v(xdut.xint1.xca_in.top) v(xdut.xint1.xca_in.bot) v(xdut.xint1.xca_in.pass) v(xdut.xint1.xca_in.mid)
save v(xdut.xint1.xcb_fb.gate) v(xdut.xint1.xcb_fb.top) v(xdut.xint1.xcb_fb.bot) v(xdut.xint1.xcb_fb.pass) v(xdut.xint1.xcb_fb.mid)
save v(xdut.xint1.xcd_fb.gate) v(xdut.xint1.xcd_fb.top) v(xdut.xint1.xcd_fb.bot) v(xdut.xint1.xcd_fb.pass) v(xdut.xint1.xcd_fb.mid)
save v(xdut.xint2.xcc_in.gate) v(xdut.xint2.xcc_in.top) v(xdut.xint2.xcc_in.bot) v(xdut.xint2.xcc_in.pass) v(xdut.xint2.xcc_in.mid)
op
let rest = v(xdut.vrefa)
alterparam sum_rest = $&rest
reset
run
let t0 = v(win0)[0]
let t1 = v(win1)[0]
meas tran idd_avg avg i(vdd) from=$&t0 to=$&t1
meas tran vdd_avg avg v(vdd) from=$&t0 to=$&t1
let p_mw = -idd_avg*vdd_avg*1e3
print p_mw
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(vsrc) v(vout) v(xdut.p2)
wrdata switches.txt v(win0) v(vdd) v(vss) v(vin) v(vout) v(vcm) v(xdut.vref) v(xdut.vrefa) v(xdut.v1) v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.p1e) v(xdut.p2e) v(xdut.p1eb) v(xdut.p2eb)
+ v(xdut.xint1.ca_b) v(xdut.xint1.cb_b) v(xdut.xint1.cd_b) v(xdut.xint2.cc_b) v(xdut.xint1.r1) v(xdut.xint1.sum1) v(xdut.xint2.r2) v(xdut.xint2.sum2)
+ v(xdut.xint1.xca_in.gate) v(xdut.xint1.xca_in.top) v(xdut.xint1.xca_in.bot) v(xdut.xint1.xca_in.pass) v(xdut.xint1.xca_in.mid)
+ v(xdut.xint1.xcb_fb.gate) v(xdut.xint1.xcb_fb.top) v(xdut.xint1.xcb_fb.bot) v(xdut.xint1.xcb_fb.pass) v(xdut.xint1.xcb_fb.mid)
+ v(xdut.xint1.xcd_fb.gate) v(xdut.xint1.xcd_fb.top) v(xdut.xint1.xcd_fb.bot) v(xdut.xint1.xcd_fb.pass) v(xdut.xint1.xcd_fb.mid)
+ v(xdut.xint2.xcc_in.gate) v(xdut.xint2.xcc_in.top) v(xdut.xint2.xcc_in.bot) v(xdut.xint2.xcc_in.pass) v(xdut.xint2.xcc_in.mid)
.endc
.end
