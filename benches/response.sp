* dulbq response bench: fc/4 and 4 fc tones of 0.2 Vpp each, one whole period of fc/4 recorded
.include cells/dulbq.spice
.include benches/filter_fixture.spice

.param vdd=1.8
.param narrow=0
.param fs={4e6/(1+3*narrow)}
.param fslow={fs/80}
.param tstop={2/fslow}

Vpass vpass 0 sin(0.6 0.1 {fslow})
Vstop vsrc vpass sin(0 0.1 {16*fslow})

.option method=gear
.tran {1/(250*fs)} {tstop}
.control
set num_threads=1
save v(vsrc) v(vout) v(xdut.p2) v(xdut.vrefa)
op
let rest = v(xdut.vrefa)
alterparam sum_rest = $&rest
reset
run
set wr_singlescale
set wr_vecnames
wrdata response.txt v(vsrc) v(vout) v(xdut.p2)
.endc
.end
