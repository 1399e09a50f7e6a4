# dulbq design notes

## Filter

Two stray-insensitive integrators form an LDI loop. Integrator 1 transfers charge in phase 1
and integrator 2 in phase 2, so VOUT (integrator 2) is valid at the end of phase 2 and is held
through phase 1. Every op-amp's non-inverting input sits on VREFA, about 0.23 to 0.35 V above
VSS. The signal side of each capacitor is switched between its signal and VCM, the op-amp side
between VREF and the summing node, so each transfer is C(V - VCM) and both outputs rest at VCM.
VREF and VREFA share one DC level and come from the bias block (see Reference below).

| Capacitor | Units | Signal-side plate | Op-amp-side plate | Role |
|---|---|---|---|---|
| ci1 | 9 | v1 | sum1 | integrator 1 |
| ca | 4 | VIN in phase 2, VCM in phase 1 | VREF in phase 2, sum1 in phase 1 | input, delaying, non-inverting |
| cb | 4 | VCM in phase 2, VOUT in phase 1 | shared with ca | loop feedback, inverting |
| cd | 5 | VCM in phase 2, v1 in phase 1 | shared with ca | damping |
| ci2 | 11 | VOUT | sum2 | integrator 2 |
| cc | 3 | v1 in phase 1, VCM in phase 2 | VREF in phase 1, sum2 in phase 2 | input from v1, delaying, non-inverting |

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
| XM1, XM2 | 48/0.5, 12 fingers, own n-well on tail | PMOS pair, gates at VREFA, weak inversion |
| XM3, XM4 | 8/4 | NMOS mirror, long for flicker |
| XM6 | 180/0.6 | second stage, weak inversion |
| XMPb, XMPt, XMP7 | 18, 108, 270 / 0.6 | ib diode, 6x tail, 15x second-stage load |
| XM6r | 12/0.6 | replica of the second stage |
| XMzr | 3/0.5 | diode that sets the nulling gate, an eighth of XMz |
| XMz | 24/0.5, four fingers | triode nulling resistor, 2 to 3/gm of XM6 |
| XCc | 27 x 27 MIM | 1.46 pF Miller capacitor |

The nulling nfet's gate comes from a replica of the second stage at its current density (one
tenth of its width and current), with a diode-connected nfet stacked on it, so the nulling resistance
follows 1/gm of XM6 in both modes and over temperature. XMz has eight times XMzr's W/L at the
same length, so on a large step it carries 1.3 to 1.6 times the 6 ib tail that the Miller
capacitor must pass. XMz and XMzr each sit in an isolated p-well with body at source. At ss,
-40 C and 1.62 V the nulling gate sits at 1.43 V. Each op-amp draws 230 uA in the wide mode and
a quarter of that in the narrow mode.

The Miller capacitor, the tail and the second stage were scaled together from 0.72 pF, 3 ib and
10 ib, because the sampled white noise of op-amp 1 goes as kT/Cc at a fixed GBW. The pair's
n-well is tied to its tail, which removes its body effect, so the tail keeps 0.26 V of VSD at
ss, -40 C, 1.62 V with the gates at VREFA. Its end dummies have every terminal on tail, so no
diffusion in that well sees VDD.

## Drawn core

layout/core.tcl draws the bias and the op-amp in Magic from the kit's device generators
(layout/bias.tcl and layout/opamp.tcl), and `make layout` writes their GDS into build/layout.
In the op-amp the input pair is two rows of fourteen fingers, a dummy at each end and the active
fingers in groups of two (A B B A A B over B A A B B A), in its own n-well with a tap ring on tail, 1.8 um from the VDD well of the
bias row, and the NMOS mirror two rows of four (D A B D over D B A D), with dummies at the ends,
so each pair shares one centroid. tests/centroid.test reads the drawn positions and requires it
within 5 nm. The Miller capacitor's top plate is reached by a narrow metal4 strap, so the
extraction adds 5.2 fF between comp and out (33 fF with the earlier full metal4 cover), and inp
and inn see 13.30 and 13.35 fF to their neighbours. XMz and XMzr each have their own deep n-well, with the ring on VDD and the
p-well tied to the device's source. In the bias the main resistor and the trim segments lie side
by side as parallel strips with a dummy strip at each end, and the output sink legs are matched
in one row. The bias is 155 x 244 um, most of it the eleven 1.8 pF MIM capacitors of the
reference, and the op-amp 72 x 44 um. The extracted wiring adds about 1.9 pF to the bias and
0.38 pF to the op-amp (sum of the extracted netlists' capacitors in the sign-off run). On
extraction the op-amp's GBW falls about 2.5% (35.5 against 36.4 MHz at tt, wide) and its worst
phase margin 1.6 degrees (61.0 against 62.7 degrees at ff, wide, -40 C), now that the comp-out
coupling is the 5.2 fF of the strap.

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

## Reference

VREF and VREFA come from the bias block. Four copies of the core's pfet push about 10 uA through
a diode-connected nfet (40/1) and five res_high_po strips of the main resistor's unit, so the
strips' top sits at 0.23 to 0.35 V over the corners and follows a ratio of resistors. The diode's
node vref_g, held by 3.6 pF, drives four nfet follower legs, each a copy of the diode at its
current, so VREF sits at the strips' level with the body effect cancelled. Each leg has its own
10 uA sink; the narrow mode opens two legs with their sinks. VREF carries 7.2 pF. A fifth copy
on vref_g with its own sink drives VREFA and another 7.2 pF.

The resets draw charge from VREF that follows the signal. An open follower returns to rest once
each reset's kick has decayed, so the level that the resets sample at the end of a phase stays
put (vref_phase_end, at most 1 mV after a 0.7 pC reset). VREFA sees neither these kicks nor the
op-amp inputs' own, because it is a separate leg, and it matches VREF within 0.2 mV. The core's
noise reaches both through vref_g and cancels in the charge transfer. What is left, VREFA against
VREF, is the legs' own noise, about 140 nV/rtHz at 1 kHz, which the model adds to the op-amp's.

## Model

model/dulbq_model.sv is a real-number model of the filter for Icarus (`iverilog -g2012`). Its
ports are those of the IP (CLK, NARROW, TRIM[3:0], and VIN, VCM and VOUT as reals), and it
holds the bias current, GBW and slew as the module-level reals ibias_a, gbw_hz and
slew_v_per_s, which scale with the bias law of the trim code and mode. Voltages are taken from
VCM. With g = 1/A0 and cp the parasitic at each summing node, each integrator's summing-node
charge balance at the end of its transfer gives

    integrator 1, phase 1:  y1 = (N1 y1' + ca u - cb y2' + q1) / (ci1 + cd + g (ci1 + cd + ca + cb + cp))
    integrator 2, phase 2:  y2 = (N2 y2' + cc v1 + q2) / (ci2 + g (ci2 + cc + cp))

where N = ci + g (ci + cp) and the primed values are the held outputs. g follows the output
swing as a parabola through 1/A0 measured with the output at VCM and 0.25 V below and above it,
so the target is found in two fixed-point steps. This is the model's only distortion, because
the switches settle fully and the 0.5 Vpp tone near fc/5 never reaches the slew limit.

The output moves toward this target during the phase (half the clock period less the 4 ns gap). It slews while the step
is larger than the slew rate times tau, then settles with tau = 1/(2 pi beta GBW), where beta is
(ci1 + cd)/(ci1 + cd + ca + cb + cp) in integrator 1 and ci2/(ci2 + cc + cp) in integrator 2.
The next stage samples the settled output, while the integrator keeps the target plus (1 - beta)
of the remaining error, because the rest stays on the input capacitors.

Noise comes from a fixed seed. Each switched capacitor adds a charge of sqrt(kT C) at its
sampling and again at its transfer (q1 from ca, cb and cd, q2 from cc). Each op-amp adds an
output error of variance en^2 pi GBW / (2 beta) at the end of its transfer, and so does
integrator 2 in its hold phase, where cb samples VOUT. The density en is the power mean of the
op-amp's input-referred .noise density from fs to GBW. Flicker is a slow input error e of each
op-amp, which adds (ca + cb + cd) e to integrator 1's charge and cc e to integrator 2's in every
transfer. It is a sum of ten first-order sections, two to a decade from fs/131072 to a quarter
of fs, each holding kf ln(10)/2 of power, so that its density is close to kf/f. kf is the median
of (density^2 - en^2) f from 1 kHz to fc. Both densities come from .noise, which sees no
switching, so the noise figures are estimates.

| Parameter | Default | Set by the model bench from |
|---|---|---|
| CI1, CA, CB, CD, CI2, CC | 9, 4, 4, 5, 11, 3 units | unit instances on each plate pair in the netlist |
| CUNIT | 248.65 fF | an AC run of one unit at the corner |
| CPAR | 0.1 pF | estimate, as in the op-amp bench |
| A0_DB, GBW_HZ | 74 dB, 40 MHz | open loop with integrator 1's integrating load |
| A0_LOW_DB, A0_HIGH_DB | A0_DB | the same loop with its output 0.25 V below and above VCM |
| SLEW_V_PER_S | 25 V/us | 0.6 V steps of integrator 1 in its integrating phase, the slower direction |
| NOISE_V_RTHZ | 25 nV/rtHz | .noise of the same loop, white floor (an estimate) |
| FLICKER_V2 | 0 | .noise of the same loop, 1/f fit (an estimate) |
| REF_NARROW | 0 | mode in which GBW and slew were measured |
| TEMP_C, NOISE, SEED | 27, 0, 1 | corner temperature, on for SNDR, 1 |

The testbench model/tone_tb.sv records VIN and VOUT at the end of every phase 2 for a tone of
BIN periods over RECORD clock periods. For SNDR it runs 2^14 clock periods of a 0.5 Vpp tone in
bin 163 (fs/100.5, near fc/5) with noise on (icarus::sndr in model/icarus.tcl). The gain is a
DFT at the tone's bin, and SNDR is the tone's bin against every other bin from 1 to fc. The
bench runs the SNDR record once more with noise off, for the distortion alone (sdr_db).
`tclsh model/sweep.tcl NARROW OUTFILE` writes the model's gain from fc/20 to 10 fc (40 tones,
each moved to a whole-period bin of a 4000-period record, on which fc/20 falls exactly, the top
one just below fs/2).

The model bench, benches/model.tcl, runs once per corner and mode. It counts the units in the
netlist, simulates one unit, runs the bias and two op-amps (open loop for A0, GBW and .noise,
integrating phase for the steps), runs the transistor filter on the corner tone from rest for two
tone periods, and then the model with those figures. The gain is read over the second period on
both sides, so the start-up transient (about 0.03 dB) is common to both, and err_db compares the
two. This halves the transistor run against a steady-state record. At ss in the wide mode the
window read -3.0025 dB on the transistors and -3.0043 dB in the model, whose steady-state gain
is -3.0322 dB (the tone bench reads -3.0328 dB there).

| Figure | From |
|---|---|
| units_*, cunit_ff | the netlist and a run of one unit |
| a0_db, a0_low_db, a0_high_db, gbw_mhz, slew_v_us | block runs of the extracted bias and op-amp |
| noise_nv_rthz, flicker_nv_rthz_1khz | .noise of the same runs (estimates) |
| tone_gain_fc_db | the whole filter with the extracted core, second period from rest |
| gain_fc_db, window_gain_fc_db, sdr_db, sndr_db | the model (steady state, the same window, noise off, noise on) |
| err_db | model against transistors |

## Control logic

rtl/dulbq_ctrl.sv holds the mode and the trim code behind a three-wire port. rtl/dulbq_top.sv
places it in front of the model, so that a written frame sets the model's NARROW and TRIM pins.

| Register bit | Name | Reset | Function |
|---|---|---|---|
| 4 (sent first) | narrow | 0 | 1 selects the narrow channel |
| 3:0 | trim | 1000 | bias trim code |

- A frame is CSB low, five SCK rising edges with SDI sampled on each (MSB first), and CSB high.
  The outputs change on the rising edge of CSB, and only after exactly five bits.
- A frame of any other length, SCK with CSB high and a frame with no SCK edge leave the outputs
  as they were.
- RSTB low clears the register at once to wide mode and code 1000, also in the middle of a
  frame. Reset leaves the count at seven and the two tokens below equal, so the rest of that
  frame is ignored whatever its length.
- The bit count is never cleared by CSB, because that clear would race the load on the rising
  edge. Each CSB fall instead flips a token, and the first SCK of the frame sees the token
  changed and restarts the count at one. The count saturates at seven, so a frame of 13 bits
  never comes back round to five.
- CSB must be high and SCK low before RSTB rises. An unknown CSB at the release keeps the tokens
  unknown in the gate netlist until the next reset, although the RTL reads it as high.

benches/logic_tb.sv drives the pins from X with RSTB low, sends frames of 0, 2, 3, 4, 5, 6 and
13 bits alone and back to back, resets in the middle of a frame (with three and with five bits
after the reset), and reads the model's bias current, GBW and slew after each write. The bias is
checked against its targets (10 uA wide, 2.5 uA narrow at code 1000), a step of 4 to 5% per
code and the ladder's reach, not against the model's own law. Outputs are checked 10 ns after
CSB rises, which the routed netlist also meets. It prints failures = N, which the logic row holds at
zero. The planted slip tests/faults/frame_count_wraps.patch lets the count wrap from seven to
zero, so a frame of 13 bits loads its last five bits.

benches/flow.tcl takes the register through the stock OpenROAD flow for sky130hd (flow/config.mk,
flow/constraint.sdc) in a work folder of its own, then times the routed block in OpenSTA at
ss_100C_1v60 and ff_n40C_1v95 with a 5% derate on both sides (flow/timing.tcl). SCK is
constrained at 10 MHz. CSB is a second clock, because it loads the outputs and flips the frame
token, and it is timed against SCK as rising half a period after an SCK rise and falling 20 ns
before the next one. The bench prints route DRC,
antenna, KLayout DRC and constraint issues as violations, and the worst setup and hold slack.
