switch on-resistance at one corner
.include hdr.spice
.include cells.spice

* SUPPLY AND PHASE DRIVE
Vdd vdd 0 {vdd}
Von on_src 0 PULSE(0 {vdd} 100n 1n 1n 500n 2u)
Vonb onb_src 0 PULSE({vdd} 0 100n 1n 1n 500n 2u)
Ron on_src on 1k
Ronb onb_src onb 1k

* SWITCHES UNDER TEST
* Both ends are forced 10 mV apart around vsweep, and the current into the
* b side gives the resistance late in a 500 ns on phase.
Vboot_a boot_a 0 dc 0.605
Vboot_b boot_b 0 dc 0.595
Xboot boot_a boot_b on onb vdd 0 bootsw
Vtg_a tg_a 0 dc 0.605
Vtg_b tg_b 0 dc 0.595
Xtg tg_a tg_b on onb vdd 0 tgate
Vns_a ns_a 0 dc 0.605
Vns_b ns_b 0 dc 0.595
Xns ns_a ns_b on 0 nsw

.control
set num_threads=1
let points = 26
let vstep = 0.05
let dv = 0.01
let vsweep = vstep*vector(points)
let ron_boot = 0*vsweep
let ron_tg = 0*vsweep
let ron_ns = 0*vsweep
let k = 0
while k < points
  let va = vsweep[k] + dv/2
  let vb = vsweep[k] - dv/2
  alter vboot_a dc = $&va
  alter vboot_b dc = $&vb
  alter vtg_a dc = $&va
  alter vtg_b dc = $&vb
  alter vns_a dc = $&va
  alter vns_b dc = $&vb
  tran 1n 600n
  meas tran iboot find i(vboot_b) at=590n
  meas tran itg find i(vtg_b) at=590n
  meas tran ins find i(vns_b) at=590n
  let ron_boot[k] = dv/abs(iboot)
  let ron_tg[k] = dv/abs(itg)
  let ron_ns[k] = dv/abs(ins)
  destroy $curplot
  let k = k + 1
end

* CURVES AND SUMMARY
setplot new
let voltage = const.vsweep
let bootsw_ohm = const.ron_boot
let tgate_ohm = const.ron_tg
let nsw_ohm = const.ron_ns
setscale voltage
set wr_singlescale
wrdata ron.txt bootsw_ohm tgate_ohm nsw_ohm

* signal range 0.25 to 0.95 V is points 5 to 19
let boot_max = vecmax(bootsw_ohm[5,19])/1000
let tg_max = vecmax(tgate_ohm[5,19])/1000
let tg_vcm = tgate_ohm[12]/1000
let ns_gnd = nsw_ohm[0]/1000
echo "ron_bootsw_max_kohm = $&boot_max"
echo "ron_tgate_max_kohm = $&tg_max"
echo "ron_tgate_vcm_kohm = $&tg_vcm"
echo "ron_nsw_vss_kohm = $&ns_gnd"
.endc
.end
