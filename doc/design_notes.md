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

## Open items seen in block runs
- The op-amp's falling 0.4 V step in the integrating-phase load ran at 22 V/us at tt and
  20.6 V/us at ss, under the 25 V/us budget. It fits linear settling at the 26 MHz loop
  crossover rather than slewing. The settle row is met at every corner.
- With its input at the full 1.25 V at ss and -40 C, the bootstrapped switch's gate-discharge
  cascode sees 1.77 V gate to source at turn-off, above VDD plus 0.1 V. Over the signal range of
  0.15 to 1.05 V no device exceeds it.
- The clock generator's early phase's advance falls to 1.03 ns at ff, -40 C and 1.98 V, a crossing
  outside the three locked corners.
