opamp loop gain at the four integrator loads

.include cells/bias.spice
.include cells/opamp.spice
.include benches/pins.spice

.param vdd=1.8
.param narrow=0
.param vcm=0.6

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xpins_a narrow_a trim3_a trim2_a trim1_a trim0_a reset_pins level={narrow} supply={vdd}
Xbias_a vdd 0 narrow_a trim3_a trim2_a trim1_a trim0_a ib_a1 ib_a2 vref_a vrefa_a bias
Xpins_b narrow_b trim3_b trim2_b trim1_b trim0_b reset_pins level={narrow} supply={vdd}
Xbias_b vdd 0 narrow_b trim3_b trim2_b trim1_b trim0_b ib_b1 ib_b2 vref_b vrefa_b bias

Vcm cm 0 {vcm}

* Each loop is opened in series at inn, where the feedback side (sum) drives
* only a gate. The servo sets the DC level of inn so the output rests at vcm,
* and its 1e9 s time constant keeps it out of the AC result.
* The non-inverting input sits on VREFA of the bias block that feeds the op-amp.
.subckt opamp_loop vdd ib cm ref cf=1p cin=0.1p cout=0.05p
Vsupply vdd vddop 0
Xop vddop 0 ref inn out ib opamp
Cfb out sum {cf}
Cin sum 0 {cin}
Cout out 0 {cout}
Rsum sum 0 1e12
Gservo 0 hold out cm 1m
Rhold hold 0 1meg
Chold hold 0 1k
Eservo servo sum hold 0 1
Vinject inn servo dc 0 ac 1
.ends opamp_loop

* LOADS
* op-amp 1 integrating, op-amp 1 hold, op-amp 2 integrating, op-amp 2 hold
* Capacitors come from the arrays' unit counts. Each summing node adds an estimated 0.1 pF of
* switch and wire, each output 0.05 pF of wire, v1 its 1 pF holding capacitor and VOUT its 1 pF
* load.
.include cells/caps_units.spice
.param cpar=0.1p
.param cwire=0.05p
.param cv1=1p
Xint1 vdd ib_a1 cm vrefa_a opamp_loop cf={(units_ci1+units_cd)*cunit} cin={(units_ca+units_cb)*cunit+cpar} cout={units_cc*cunit+cv1+cwire}
Xhold1 vdd ib_a2 cm vrefa_a opamp_loop cf={units_ci1*cunit} cin={cpar} cout={cv1+cwire}
Xint2 vdd ib_b1 cm vrefa_b opamp_loop cf={units_ci2*cunit} cin={units_cc*cunit+cpar} cout={1p+cwire}
Xhold2 vdd ib_b2 cm vrefa_b opamp_loop cf={units_ci2*cunit} cin={cpar} cout={units_cb*cunit+1p+cwire}

* NULLING FET THRESHOLD
* A bench copy of the nulling nfet (same size, body to source) as a diode at 0.1 uA per square
* gives the threshold as a net, because the drawn op-amp's devices are renumbered on extraction.
Inull 0 null_vt 2.4u
XMnull null_vt null_vt 0 0 sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

.control
set num_threads=1
op

* OPERATING POINT
* The supply current includes ib, which flows from vdd through the op-amp's diode.
let null_vth = v(null_vt)
foreach inst xint1 xhold1 xint2 xhold2
  let tail_vsd_{$inst} = v(vdd) - v({$inst}.xop.tail)
  let replica_vsd_{$inst} = v(vdd) - v({$inst}.xop.nullgate)
  let null_vov_{$inst} = v({$inst}.xop.nullgate) - v({$inst}.xop.first) - null_vth
  let supply_ua_{$inst} = 1e6 * i(v.{$inst}.vsupply)
  print tail_vsd_{$inst} replica_vsd_{$inst} null_vov_{$inst} supply_ua_{$inst}
end

* JUNCTION BIAS
* Each entry is a junction's p side less its n side, from the wells as drawn: the bias row in
* the vdd well, the pair in its own well on tail, the nulling nfet and its replica in p-wells on
* first and replica over a deep n-well on vdd, every other nfet in the substrate.
foreach inst xint1 xhold1 xint2 xhold2
  let op_vdd = v(vdd)
  let op_tail = v({$inst}.xop.tail)
  let op_first = v({$inst}.xop.first)
  let op_mirror = v({$inst}.xop.mirror)
  let op_out = v({$inst}.out)
  let op_nullgate = v({$inst}.xop.nullgate)
  let op_replica = v({$inst}.xop.replica)
  let op_comp = v({$inst}.xop.comp)
  let junction = vector(14)
  let junction[0] = op_tail - op_vdd
  let junction[1] = op_out - op_vdd
  let junction[2] = op_nullgate - op_vdd
  let junction[3] = op_first - op_tail
  let junction[4] = op_mirror - op_tail
  let junction[5] = -op_tail
  let junction[6] = -op_first
  let junction[7] = -op_mirror
  let junction[8] = -op_out
  let junction[9] = -op_replica
  let junction[10] = op_first - op_vdd
  let junction[11] = op_replica - op_vdd
  let junction[12] = op_first - op_comp
  let junction[13] = op_replica - op_nullgate
  let well_forward_{$inst} = vecmax(junction)
  print well_forward_{$inst}
end
* ib, the diode's drain in the vdd well, is a net of the bench's top level.
foreach net ib_a1 ib_a2 ib_b1 ib_b2
  let well_forward_{$net} = v({$net}) - v(vdd)
  print well_forward_{$net}
end

ac dec 40 1 1g

* LOOP FIGURES
* A value stays at 1e30 when its measure fails, and is then not printed, so the post
* finds it missing.
foreach inst xint1 xhold1 xint2 xhold2
  let gain_$inst = 1e30
  let unity_$inst = 1e30
  let phase_$inst = 1e30
  let gain = db(-v({$inst}.out)/v({$inst}.inn))
  let loop = -v({$inst}.sum)/v({$inst}.inn)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac gain_$inst find gain at=10
  meas ac unity_$inst when gain=0 fall=1
  meas ac phase_$inst find loop_phase when loop_db=0 fall=1
  if gain_$inst < 1e29
    print gain_$inst
  end
  if unity_$inst < 1e29
    print unity_$inst
  end
  if phase_$inst < 1e29
    print phase_$inst
  end
end
.endc

.end
