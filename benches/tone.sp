* dulbq tone bench: corner tone of 0.5 Vpp, output sampled at the end of phase 2
.include cells/dulbq.spice
.include benches/filter_fixture.spice

.param vdd=1.8
.param narrow=0
.param fs={4e6/(1+3*narrow)}
.param ftone={fs/20}
.param settle_periods=2
.param record_periods=4
.param tstart={settle_periods/ftone}
.param tstop={(settle_periods+record_periods)/ftone}

Vsrc vsrc 0 sin(0.6 0.25 {ftone})
Vwin0 win0 0 {tstart}
Vwin1 win1 0 {tstop}

.tran 1n {tstop}
.control
set num_threads=1
save v(vsrc) v(vout) v(xdut.p2) i(vdd) v(vdd) v(win0) v(win1)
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
.endc
.end
