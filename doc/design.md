# dulbq design notes

## Filter

Two stray-insensitive integrators form an LDI loop. Integrator 1 transfers charge in phase 1
and integrator 2 in phase 2, so VOUT (integrator 2) is valid at the end of phase 2 and is held
through phase 1. Every op-amp input sits at VSS. The signal side of each capacitor is switched
between its signal and VCM, the op-amp side between VSS and the summing node, so each transfer
is C(V - VCM) and both outputs rest at VCM.

| Capacitor | Units | Signal-side plate | Op-amp-side plate | Role |
|---|---|---|---|---|
| ci1 | 9 | v1 | sum1 | integrator 1 |
| ca | 4 | VIN in phase 2, VCM in phase 1 | VSS in phase 2, sum1 in phase 1 | input, delaying, non-inverting |
| cb | 4 | VCM in phase 2, VOUT in phase 1 | shared with ca | loop feedback, inverting |
| cd | 5 | VCM in phase 2, v1 in phase 1 | shared with ca | damping |
| ci2 | 11 | VOUT | sum2 | integrator 2 |
| cc | 3 | v1 in phase 1, VCM in phase 2 | VSS in phase 1, sum2 in phase 2 | input from v1, delaying, non-inverting |

With a = ca/ci1, b = cb/ci1, d = cd/ci1 and c = cc/ci2 the transfer function is

    H(z) = a c z / ((1 + d) z^2 - (2 + d - b c) z + 1)

so the DC gain is a/b, exactly 1 with ca = cb. The poles are the matched-z image of a
Q = 0.7071 pair whose w0 is set so that the gain at fs/20 is -3.010 dB. The unit is an 11 x 11 um
cap_mim_m3_1 of 248.6 fF, 36 units and 8.95 pF in all. The op-amp-side plates of ca, cb and cd
move together, so they share one node (r1) and one pair of nfet switches. The top plate of
every unit faces the op-amp side, where its smaller parasitic loads the summing node.

The table below is printed by `tclsh cells/caps.tcl`, which also types out cells/caps1.spice,
cells/caps2.spice and cells/caps_units.spice. It is the ideal z-domain response, with no
op-amp or switch.

| Coefficient | Ideal | Realised | Error |
|---|---|---|---|
| d = cd/ci1 | 0.55376 | 0.55556 | 0.32% |
| bc = cb cc/(ci1 ci2) | 0.12103 | 0.12121 | 0.15% |
| a/b (DC gain) | 1 | 1 | 0 |
| a = b | free | 0.44444 | |
| c | bc/b | 0.27273 | |

| Gain (dB) | Ideal | Realised ratios |
|---|---|---|
| fc/4 | -0.013 | -0.015 |
| fc = fs/20 | -3.010 | -3.025 |
| 4 fc | -23.082 | -23.077 |

We chose a = 0.444 so that the first integrator swings about 0.8 times the input at fc
(1.15 times the output), and so that the settle bench's 0.4 V step needs only 0.45 V on the input and on the
feedback path (0.15 to 1.05 V at the switches).

## Clock

clkgen makes p1 (CLK high) and p2 (CLK low) from a cross-coupled NOR pair with delay chains,
their complements, and the early phases p1e and p2e, which fall 1.4 to 2.1 ns ahead of their
own phase (tt to ss) and drive the op-amp-side nfets, so every sample is taken on the bottom
plate. The non-overlap gap is 3.3 ns at ff and 5.9 ns at ss. The signal-side switches to VIN,
v1 and VOUT are bootstrapped (bootsw), the VCM side uses plain transmission gates (tgate) and
the summing-node side single nfets (nsw).

## Op-amp

| Device | Size (W/L um) | Role |
|---|---|---|
| XM1, XM2 | 16/0.5, n-well at VDD | PMOS pair, gates at VSS, 8 um2 for offset |
| XM3, XM4 | 8/1 | NMOS mirror |
| XM6 | 120/0.6 | second stage, weak inversion |
| XMPb, XMPt, XMP7 | 18, 54, 180 / 0.6 | ib diode, 3x tail, 10x second-stage load |
| XM6r | 12/0.6 | replica of the second stage |
| XMzr | 3/0.5 | diode that sets the nulling gate, a quarter of XMz |
| XMz | 12/0.5, two fingers | triode nulling resistor, 3 to 4/gm of XM6 wide, 2 to 3 narrow |
| XCc | 19 x 19 MIM | 0.72 pF Miller capacitor |

The nulling nfet's gate comes from a replica of the second stage at its current density (one
tenth of its width and current), with a diode-connected nfet stacked on it, so the nulling resistance
follows 1/gm of XM6 in both modes and over temperature. XMz has four times XMzr's W/L at the
same length, so on a large step it can carry 4 ib, more than the 3 ib tail that the Miller
capacitor must pass. XMz and XMzr each sit in an isolated p-well with body at source. At ss,
-40 C and 1.62 V the nulling gate sits at 1.43 V. Each op-amp draws 150 uA in the wide mode and
a quarter of that in the narrow mode.

## Drawn core

layout/core.tcl draws the bias and the op-amp in Magic from the kit's device generators
(layout/bias.tcl and layout/opamp.tcl), and `make layout` writes their GDS into build/layout.
In the op-amp the input pair is two rows of six fingers (D A A B B D over D B B A A D) and the
NMOS mirror two rows of four (D A B D over D B A D), with dummies at the ends, so each pair
shares one centroid. XMz and XMzr each have their own deep n-well, with the ring on VDD and the
p-well tied to the device's source. In the bias the main resistor and the trim segments lie side
by side as parallel strips with a dummy strip at each end, and the output sink legs are matched
in one row. The bias is 104 x 99 um and the op-amp 50 x 45 um. The extracted wiring adds
about 0.53 pF to the bias and 0.29 pF to the op-amp. The op-amp's GBW falls 5 to 6% on
extraction, mostly from 33 fF between comp and out, and its phase margin does not move.

![Drawn core: bias (left) and op-amp (right)](core_layout.png)

The bootstrapped switch's capacitor is 392 fF, so its top plate stays within 0.12 V of VDD at
turn-off, and its gate-discharge node is driven by an inverter of onb so that it never floats
above VDD (design notes).

## Bias

A beta multiplier (nfet 10/4 and 8 x 10/4, pfet 16/4 mirrors) runs in moderate to weak
inversion on about 32 kohm of res_high_po (W 1.41 um) at code 1000. A sense leg and four stacked
diodes keep the kick device off once the core runs, and the kick starts it from zero. Each
output is four legs of nfet 8/8 at 2.5 uA with drain switches, three of which open in the
narrow mode.

The trim ladder has segments of 8, 4, 2 and 1 steps at the ground end of the resistor. One step
is 3.7% of R at code 1000, 4 to 5% of the current, so the ss and ff spreads of -13.8% and +21.5%
at 27 C are trimmed with four and three codes to spare. A trim bit of 1 puts its segment in.
Code 1000 gives 10.0 uA at tt and 27 C.

The start-up row is judged at the code that the trim search picks for the process, so it
assumes that the TRIM pins hold the trimmed code from power-up. At code 1000 the bias starts
at every corner, but at ff, 85 C and 1.98 V it ends 37.8% above target (wide), outside the
row's 30% window.
