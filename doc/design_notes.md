# Design notes: failures met on the way

Each entry is a failure seen in a simulation, with its cause and the fix that was kept.

## Settle bench stepped on the clock edge
- Seen: the first settle run at tt moved the output 0.366 V instead of 0.4 V, and the step
  guard refused the figure.
- Cause: the input and feedback sources stepped at the falling CLK edge, while the phase-1
  switches were still closed for the clock generator's delay, so part of the feedback step was
  integrated one phase early.
- Fix: the steps now come 30 ns into phase 2, after every phase-1 switch has opened.

## Settle time counted the charge injection of the early phase
- Seen: settle at ss read 993 ns at every temperature although the output had settled within
  80 ns.
- Cause: the final value was taken 2 ns before p1 fell. At ss p1e falls 2.1 ns ahead of p1, so
  the summing-node switch had already opened and its charge injection (1.3 mV) was read as the
  final value.
- Fix: the integrating phase ends at the fall of p1e, which ends the charge transfer, and the
  final value is taken 1 ns before it. A tcltest with a kick after the early phase covers it.

## Bias output current read with the wrong sign
- Seen: the first trim run reported errors near 200% and picked code 15.
- Cause: the ammeter's current was negated, so every ratio came out near -1.
- Fix: the trim and start-up benches read i(v) of the ammeter, which is the sink current.

## Bias transient toggled between two values
- Seen: in the bias block's own start-up runs the output current alternated between two values
  on successive time steps with the default integration method.
- Fix: the start-up deck runs with `.option method=gear`.

## Long pfet model stops ngspice at ss
- Seen: a pfet_01v8 of W 0.42 and L 20 um stopped ngspice at ss with "Pclm not positive".
- Fix: the bias block's sense device uses L = 15 um.

## Bootstrapped switch node dipped below VSS
- Seen: at ss the bootstrap capacitor's bottom plate dipped to -0.26 V at turn-on.
- Cause: the main gate draws its charge from the bootstrap capacitor while the bottom plate
  floats.
- Fix: a 72 fF MIM from the bottom plate to VSS holds the dip under 0.1 V.

## Nulling device limited the Miller current
- Seen: with its gate held by the replica, the nulling nfet XMz (20/0.5) carried at most 1.44 ib
  at ss and 1.6 ib at tt from comp to first, with 0.6 V across it (a DC sweep of a copy of the
  device at each corner). The Miller capacitor must carry up to the 3 ib tail current. Falling and
  narrow steps were slower than rising wide ones: at tt the settle bench read 46 ns falling, 182 ns
  rising and 138 ns falling in the narrow mode.
- Cause: the replica diode XMzr (12/0.6) was only half the nulling device's W/L, and both ran in
  weak inversion, so the nulling device saturated at about twice the replica's current.
- Fix: XMzr is 3/0.5 and XMz 12/0.5 with two fingers, a 1:4 ratio at equal length, so XMz
  saturates at 3.8 to 4.5 ib with 0.2 V across it at every corner and mode. The replica's higher
  overdrive lifts the nulling gate to 1.43 V at ss, -40 C, 1.62 V (budget 1.45 V). The nulling
  resistance fell from 3.07 to 1.72 kohm at tt, wide, and the worst phase margin from 73.6 to 62.6
  degrees (ff, narrow, -40 C), against 55. At tt the settle bench now reads 50 ns rising, 38 ns
  falling, 157 ns rising and 106 ns falling in the narrow mode. A first try with XMzr at 4/0.5 and
  XMz unchanged gave 60.3 degrees, too close to the limit once drawn.

## Bootstrapped switch's precharge pfet forward biased
- Seen: in the tone bench at ff, 85 C, 1.98 V the top plate of the bootstrap capacitor fell to
  1.57 V at every turn-off (1.34 V in the first cycle), which forward biased the precharge pfet's
  drain at VDD against its well on top by 0.39 V. The gate-discharge node mid floated up to 2.24 V
  while the switch was on, so XMDIS saw 2.33 V drain to source.
- Cause: bot is reset to VSS before top is recharged, so top falls to the capacitor's voltage,
  which charge sharing with the boosted gate leaves at 0.86 VDD. mid had no driver while the switch
  was on and leaked up towards the boosted gate.
- Attempts, each run on the tone bench at ff, ss and tt (wide) with every device's terminals read:
  1. bot's reset held back behind a series nfet gated by pass: the node between the two nfets
     floated and was pulled to -0.38 V at turn-on;
  2. the capacitor doubled to 392 fF, and mid driven as an inverter of onb (XMKEEP): forward bias
     0.19 to 0.30 V, now at XMCAS, because the gate still fell below mid at turn-off;
  3. mid discharged faster than bot is reset, with 20 fF on mid: forward bias 0.14 V;
  4. XMSTART's body moved to bot and XMPRE widened to 2 um: forward bias 0.12 V.
- Fix: attempts 2 to 4 together. What is left is 1.991 to 1.994 V across XMSTART and the
  transmission gates at ff, 11 to 14 mV over VDD, from the clock edges' feedthrough. Clock drivers
  of twice the width and a wider XMOFF moved it by under 1 mV.
- The tone runs also showed 0.15 V of point-to-point ringing on the clock nets after each edge,
  which the trapezoidal method makes on stiff nodes. The tone bench now runs with gear.

## Summing node dips below VSS
- Seen: at the start of phase 1 sum1 dips to -0.28 V at ff (r2 to -0.20 V), which forward biases
  the junctions of the summing-node nfets by as much and puts 2.26 V between the gate and the
  drain of the nfet that joins r1 to sum1.
- Cause: ca, cb and cd switch their signal plates together while the op-amp side is floating or
  just connected, and cd's plate is joined to v1 itself, which drops from 0.80 to 0.50 V. The
  op-amp cannot hold its input during the first nanoseconds.
- Attempt 1: the early phases were made the early tap itself, so that they rose two stages ahead
  of their phase and the op-amp side closed before the signal plates moved. r2's dip fell to
  -0.12 V but sum1's stayed at -0.25 to -0.29 V, because the dip now came on sum1 directly when p1
  rose. The settle bench's step grew to 0.412 V at ff, -40 C, outside its 2% guard, where the
  phase-2 to early-phase gap had shrunk to 1.7 ns. The change was taken back, and the early phases
  are again the AND of the early tap and their phase.
- Attempt 2: the bootstrapped switches' clock drivers were doubled and XMOFF widened (see the
  precharge pfet above). Their internal nodes moved by under 1 mV, and stay 11 to 16 mV above VDD
  at ff from the clock edges' feedthrough.
- Attempt 3, kept: a 1 pF MIM capacitor from v1 to VSS (XCv1 in dulbq_int1), so that v1 holds when
  cd's plate joins it. In a tone run of a copy at ff in the narrow mode the worst voltage across
  a device fell from 2.23 to 2.157 V and the worst forward bias from 0.29 to 0.195 V. In the full
  sign-off run switch_forward is met at every corner (worst 0.1954 V at tt, wide). The op-amp
  benches carry the same 1 pF in integrator 1's loads. It costs about 5% of op-amp 1's GBW and a
  quarter of its slew rate at ss, wide (26.99 MHz and 14.5 V/us in the model bench, from 28.42 MHz
  and 19.4 V/us), and the wide settle row reads 88.2 ns at ss, -40 C (from 70.7 ns, limit 110 ns).
  The worst phase margin is unchanged at 62.8 degrees.
- In `make crossings` of 2026-12-25 switch_forward reads 0.2021 V (wide) and 0.2017 V (narrow)
  at tt with bond wires in VDD and VSS, just over its 0.2 V, and switch_stress 2.169 V at ff with
  res and cap high. Both are listed in signoff/pending.
- In `make crossings` of 2026-12-26 (8 cores, after the reference moved) switch_forward reads at
  most 0.119 V with bond wires at tt and ss, and switch_stress 2.005 V at ff fets with res and cap
  high, 1.98 V, 85 C, again from the clock outputs.
- Attempt 4, kept: the op-amps' inputs and the resets of r1 and r2 moved to VREF (section below).
  In the sign-off run of that change the summing nodes stay above VSS, switch_forward reads
  0.1285 V at worst, and switch_stress 1.9963 V at ff, which now comes from the clock outputs
  (section Clock drivers overshoot VDD). switch_stress stays listed in signoff/pending.

## Narrow runs cost more than wide ones
- Seen: one narrow tone run at tt took 205 s on a quiet machine with the transient's largest step
  fixed at 1 ns, and gave -3.0324 dB.
- Fix: the largest step is a 250th of the clock period in the tone and response benches (4 ns in
  the narrow mode) and a thousandth in the settle bench. Run side by side under the same load, the
  narrow tone run took 28.7 minutes with a 1 ns step and 23.1 minutes with 4 ns, at -3.0333 and
  -3.0332 dB, with 174,000 and 87,000 time points. The saving is smaller than the step ratio
  because the clock edges set the step for most of the run.

## Trim missed 5% with ladder mismatch
- Seen: in the fixed-seed mismatch run of `make crossings` the trimmed bias ended 5.06% and 5.87% off
  in 2 of 4 samples at tt, 1.98 V. At ff all 8 figures were met (worst 4.97%).
- Cause: the trim and start-up benches simulated the wide and the narrow mode on two bias blocks,
  each with its own mismatch, and the search had to find one code for both. In sample 2 the wide
  block read +3.1% and +4.2% at code 1000 and 1.8 V and the narrow one -0.6%. The IP has one
  bias block for both modes.
- Fix: benches/bias_runs.tcl runs one block wide and then narrow in the same ngspice run, so that
  a sample's mismatch holds in both modes. The nominal figures are unchanged (tt 1.284% and
  2.447%, ff 3.228% and 0.388%). The crossings' trim runs of 4 samples then read at most 4.10% at
  tt (1.62 V) and 3.85% at ff (1.98 V), from runs of a copy with `signoff sim
  benches/crossings.toml trim --samples 4`.

## Planted model fault too weak with a transmission gate
- Seen: with a plain transmission gate (tgate) in place of the bootstrapped input switch, the tone
  run of a copy at ss, -40 C, 1.62 V (wide) gave -3.240 dB against -3.030 dB, a move of 0.21 dB,
  inside the model row's 0.25 dB. The fault would not have been caught.
- Cause: the tone spans 0.35 to 0.85 V, and the gate is off from about 0.75 V up at that corner
  (review finding R2), so only the top of each swing is lost.
- Fix: the planted slip is a plain nfet (the summing-node switch cell, nsw) as the input switch,
  whose resistance climbs steeply as the tone nears VDD less a threshold. The same run gave -3.598 dB, 0.57 dB
  from the model.

## SNDR set by op-amp flicker
- Seen: once the model took the op-amp's flicker from .noise, its SNDR at 0.5 Vpp near fc/5 fell
  to 55.7 to 58.1 dB over the corners (make test of 2026-12-25), under the stretch row's 60 dB.
  With noise off the same run reads 88 to 98 dB, so distortion plays no part.
- Cause: the input-referred density is about 600 nV/rtHz at 1 kHz against a white floor of 23 to
  44 nV/rtHz, and a slow input error reaches VOUT 3.25 times from op-amp 1 and 1.25 times from
  op-amp 2. The PMOS pair is about 8 um2, sized for offset.
- Later: the op-amp was resized for noise and moved to VREF (section below). The model then
  reads 59.7 to 62.7 dB over the corners and modes, worst of three seeds. Chopping was not tried.

## Op-amp inputs and resets moved to VREF
- Seen: the summing-node dip of the section above, and op-amp flicker setting the SNDR.
- Fix: the op-amps' non-inverting inputs sit on VREFA and the resets of r1 and r2 on VREF, both
  about 0.23 to 0.35 V and made in the bias block. A dip of 0.2 V now leaves the summing nodes
  above VSS. The pair has its own n-well on its tail. The op-amp was resized at the same time
  (Cc 0.72 to 1.46 pF, tail 3 to 6 ib, second stage 10 to 15 ib, pair 16/0.5 to 48/0.5, mirror
  L 1 to 4 um, nulling nfet 4 to 8 times its replica).
- Tried and set aside on the op-amp, each from schematic runs with VREFA held quiet by a bench
  filter: mirror 8/2 with pair 32/0.5 (255 nV/rtHz at 1 kHz, 70.7 degrees at ff, narrow, -40 C);
  mirror 8/4 with pair 32/0.5 (171 nV/rtHz, but GBW 27.9 MHz at ss, -40 C); mirror 6/4 of the
  pair's area (149 nV/rtHz, but XM2 only 0.11 V above saturation at ff, 85 C, wide).
- The op-amp's own .noise at tt reads about 150 nV/rtHz at 1 kHz and 14 nV/rtHz at 1 MHz (model
  bench). By the noise breakdown of the same run, flicker is about a tenth of the op-amp's own
  noise power in the model's band, under the third at which chopping op-amp 1 or moving the
  damping to integrator 2 was to be weighed, so neither was built.

## VREF follower ran at a quarter density in the narrow mode
- Seen: the first VREF buffer, one follower with switched sink legs, rose by 50 to 60 mV in the
  narrow mode (0.270 against 0.227 V at ss, -40 C).
- Fix: the follower is four legs, each a copy of the level-shift diode at its current, and the
  narrow mode opens whole legs (drain and sink switch). Drain switches of W 4, L 0.15 leaked at
  ff, 85 C and moved VREF by 0.8 mV in the narrow mode; they are W 2, L 0.5.

## VREFA as an RC copy of VREF
- Seen: with VREFA taken from VREF through 190 kohm, VREFA carried 0.6 to 1 mV at the tone
  frequency (tone bench, tt, wide). The model bench's window gain then differed from the model's
  by 0.08 to 0.17 dB at tt, wide, against 0.003 dB with both references held ideal by bench
  filters. In the settle bench's held phase VREFA relaxed by up to 6 mV with its 0.7 to 1.4 us
  time constant, and the wide settle rows read 400 to 900 ns at ss, -40 C.
- Cause: the resets' charge into VREF follows the signal. Its kicks average to a signal-frequency
  error that an RC copy keeps. The op-amp inputs' own kicks pump an RC copy as well.
- Fix: VREFA is a replica of one follower leg on the same gate node, with its own sink and 7.2 pF.
  It matches VREF within 0.2 mV at every corner and sees neither kind of kick. The model bench at
  tt, wide then agrees within 0.001 dB (schematic).

## A loop around the VREF follower
- Seen: an OTA that servoed the follower's gate to hold VREF at the resistor's level left the
  model bench 0.12 to 0.19 dB apart at tt, wide, no better than a plain follower.
- Cause: the loop holds VREF's average. The resets' kicks are short, so holding their average
  pushes the flat part of each phase, which the resets sample, the other way.
- Fix: taken back. VREF is an open follower, whose flat part returns to rest once a kick decays.

## Whole-filter runs started with the summing nodes at VSS
- Seen: with ideal references at 0.28 V the model bench still read 0.09 dB apart, and the third
  harmonic of the one-period window read -43 dB against the model's -56 dB, while the tone bench,
  two periods later, gave the same gain as with the references at VSS.
- Cause: the summing nodes float in the operating point and came up at VSS, so the integrating
  capacitors started charged as if the inputs sat at VSS. The first tone periods carried that
  error.
- Fix: the fixture starts the summing nodes at VREFA, read from a first operating point. The
  window's third harmonic then reads -55.2 dB against the model's -56.2 dB.

## The reference's own noise
- Seen: VREFA carries about 700 nV/rtHz at 1 kHz, the core current's noise through the VREF
  resistor.
- Cause and fix: VREF and VREFA come from one gate node, so that noise is common to the resets
  and the inputs, and the charge transfer cancels it. What is left is VREFA against VREF, the
  legs' and the replica's own noise. Legs of W 20, L 0.5 left 258 nV/rtHz at 1 kHz; W 40, L 1
  leave 137 nV/rtHz, and the model's SNDR at tt, wide rose from 60.4 to 61.5 dB. The model
  bench adds this difference to the op-amp's own noise, whose .noise run holds the op-amp's input
  on VREFA through a bench filter.
- A gate filter between the diode and the legs (370 kohm, 3.6 pF) was tried against the core's
  noise above the band. It coupled the resets' kicks into the gate for microseconds and was taken
  out once VREFA became a replica.

## VREF buffer in the narrow mode
- Seen: with one leg on in the narrow mode, settle_narrow read 512 ns at ss, -40 C (limit 440).
  Held quiet by a bench filter, VREFA gave 214 ns, so the cause was VREFA.
- Cause: one leg recovers from the 0.7 pC kick in about 200 ns, and the kick couples into the
  gate node through all four legs' gates, so the replica moves with it.
- Attempts: 7.2 pF on the gate node gave 448 ns; an RC of 95 kohm and 1.8 pF between the gate
  node and the replica fixed the narrow mode (219 ns) but broke the wide one (127 ns, limit 110).
- Fix: two legs stay on in the narrow mode (320 ns). It costs 10 uA in the narrow mode.

## Clock drivers overshoot VDD
- Seen: p1 and p2 peak 16 to 27 mV above VDD, 3.3 ns after CLK falls, at every corner (tone
  bench's clock_peak, 100.8 to 101.7% of VDD). At ff, 1.98 V the transmission gates' nfets then
  see 1.996 V between gate and body, over switch_stress's 1.98 V.
- Cause, from a clock-generator bench with every switch's gate as load (ff, -40 C, 1.98 V): the
  peak comes when the driver's input rises while its pfet still holds the output high. Both
  driver devices couple the input edge through their gate-drain capacitance, so the bump is
  about the coupled current times the pfet's on-resistance, and a stiffer pfet brings its own
  capacitance. The latch's NOR and the early phases' NAND, which read the outputs, add kicks of
  their own.
- Attempts, each from that bench unless named:
  1. a stiffer driver pfet and wider bootstrapped-switch drivers: under 1 mV;
  2. slower pre-driver edges: the early phases' advance fell to 1.03 ns at ff, -40 C;
  3. make-before-break drivers, pfet and nfet gates split by a resistive link: 13.5 to 7.0 mV;
  4. weak cascoded pre-drivers from earlier chain taps: p1 at +2.7 mV, but p1eb still +12 to
     +15 mV from the NAND, and the advance at ss, -40 C grew to 3.21 ns;
  5. a switching window on every edge in which each output is pulled weakly towards the other
     rail, the gates reading the outputs through inverters, and a small standing bleed: every
     output stays 0.4 to 1.3 mV under VDD at six corners, with the gap and the advance kept (2.6 to
     6.2 ns and 1.15 to 2.6 ns). In the filter at tt, wide it reads 99.96% and switch_stress
     1.812 V, but the generator grows from 52 to 157 devices and from about 6 to 36 to 52 uA at
     4 MHz, the filter from 0.956 to 1.024 mW (over the plan's 1.0 mW), and the whole-filter
     tone run took about three times as long. Not kept.
- Open: switch_stress stays in signoff/pending at 1.9963 V; the tone bench reports clock_peak.

## Open items seen in block runs
- The nulling gate's 1.45 V budget holds at the reset code on the locked corners (1.435 V at ss,
  -40 C, 1.62 V). At ss fets with res low it reads 1.466 V, and with the trim at code 0000 up to
  1.506 V, where the replica source's 0.11 V drop reaches its saturation voltage. No row fails
  there.
- The nulling resistance is 3 to 4 times 1/gm of XM6 in the wide mode and 2.2 to 2.7 times in the
  narrow mode, where the nulling device nears weak inversion. The phase margin holds in both.
- The clock generator's early phase's advance falls to 1.03 ns at ff, -40 C and 1.98 V, a crossing
  outside the three locked corners.
- The trim moves the core resistor but not VREF's, so at the code that the trim search picks at
  ff (1101) VREFA falls from 0.241 to 0.199 V at -40 C, narrow, and the lowest summing or reset
  node on the tone falls to 0.002 V (the reference's review, schematic runs). No row runs the
  filter at a trimmed code. VREF's resistor could take the trim bits, or VREF could sit about
  40 mV higher, which the tail's 0.26 V at ss, -40 C allows.
