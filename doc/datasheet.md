# dulbq datasheet

This file is written by `make datasheet` (doc/datasheet.tcl) from the sign-off runs listed
below. Edit the generator, not this file.

dulbq is a second-order switched-capacitor low-pass filter on SKY130 for the zero-IF baseband of a
sub-GHz narrowband receiver. Its -3 dB corner sits at fs/20: 200 kHz from a 4 MHz clock in the
wide mode and 50 kHz from 1 MHz in the narrow mode, where the op-amp bias is cut fourfold. Two
stray-insensitive integrators form an LDI loop with Butterworth damping (Q of 0.707) and 0 dB DC
gain. The signal is referred to a 0.6 V ground (VCM) from outside, and the op-amp inputs sit at
VSS. The Miller nulling resistor of each op-amp is a triode nfet whose gate follows a replica of
the second stage, so one compensation serves both speeds at every corner.

## Pins

| Pin | Direction | Function | Conditions |
|---|---|---|---|
| VDD, VSS | supply | supply and ground | 1.62 to 1.98 V |
| VIN | input | signal around VCM | 0.5 Vpp full scale, characterised through 1 kohm |
| VCM | input | signal ground | 0.6 V from outside, characterised through 50 ohm |
| CLK | input | sampling clock fs | 4 MHz wide or 1 MHz narrow, 50% duty, characterised through 50 ohm with 1 ns edges |
| NARROW | input | 1 selects the narrow mode | characterised through 1 kohm |
| TRIM[3:0] | input | bias trim code | 1000 after reset, characterised through 1 kohm |
| VOUT | output | filter output, valid at the end of phase 2 | load 1 pF |

The temperature range is -40 to 85 C. Every figure below is taken at trim code 1000, except
the bias trim rows and start-up, which use the code that the trim search picks for the process.
When the control register is fitted, NARROW and TRIM[3:0] come from its outputs and the
register adds SCK, SDI, CSB and RSTB.

## Control register

The register is written over a three-wire port. A frame is 5 bits, MSB first, and SDI is
taken on the rising edge of SCK while CSB is low. The outputs change on the rising edge of CSB.
A frame of any other length is ignored and the outputs keep their value. RSTB low clears the
register to the wide mode and code 1000 at once, and the rest of a frame that was open at the
reset is ignored. SCK runs at up to 10 MHz. CSB must fall at least 20 ns before the first
rising edge of SCK, and CSB must be high and SCK low before RSTB rises, because an unknown
CSB at the release of the reset leaves the register unknown until the next reset.

The filter meets its rows at code 1000, where the bias is untrimmed. The start-up bench run
with the code held at 1000 ends 38.3% above the bias target at ff, 85 C, 1.98 V and 29.1% below
it at ss, -40 C, 1.62 V (extracted core, wide mode). Writing the code that the trim search picks
brings the bias within 5% of its target (bias trim rows), and it must be written again after
every reset.

| Bit | Field | Reset | Function |
|---|---|---|---|
| 4 (first) | NARROW | 0 | 1 selects the narrow mode |
| 3 to 0 | TRIM[3:0] | 1000 | bias trim code, bit 0 last |

| Pin | Direction | Function |
|---|---|---|
| SCK | input | serial clock |
| SDI | input | serial data |
| CSB | input | frame select, active low |
| RSTB | input | reset, active low |

## Sign-off runs

| Configuration | signoff version | Date of the run | Verdict |
|---|---|---|---|
| dulbq | 1.6c | 2026-12-25 21:10 UTC | OPEN |
| core | 1.6c | 2026-12-25 20:49 UTC | PASS |

The date is the time at which the run wrote its report. Each figure names its source:

- extracted core: a testbench of the bias and op-amps alone, both simulated from their extracted layouts
- extracted core in the filter: the whole filter with the extracted bias and op-amps, and the switches,
  clock generator and capacitor arrays as schematics with junction areas and estimated wire loads
- schematic: every cell from its schematic
- model: the real-number model in Icarus, fed by the corner's block runs
- logic, Icarus: the control register's self-checking testbench
- logic, OpenROAD: the control register through the stock OpenROAD flow

## Electrical characteristics

Min and max are taken over the corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high)
and ff (1.98 V, 85 C, res and cap low), and over the temperatures that a row lists. Typ is the tt
corner at 27 C. Where tt has more than one run at 27 C (the two supply ends of the bias rows)
the worst of them is given. A row that the specification names at the typical corner alone reads
tt only under min and max. Met is the verdict of the sign-off run on the whole row, both modes
together.

| Parameter | Min | Typ | Max | Unit | Limit | Met | Source |
|---|---|---|---|---|---|---|---|
| Gain at the corner fs/20, 0.5 Vpp, wide | -3.0347 | -3.0336 | -3.0328 | dB | at least -3.4, at most -2.6 | met | extracted core in the filter |
| Gain at the corner fs/20, 0.5 Vpp, narrow | -3.0337 | -3.0333 | -3.0327 | dB | at least -3.4, at most -2.6 | met | extracted core in the filter |
| Op-amp DC gain, wide | 72.325 | 74.378 | 76.524 | dB | at least 66 | met | extracted core |
| Op-amp DC gain, narrow | 72.459 | 74.456 | 76.657 | dB | at least 66 | met | extracted core |
| Op-amp phase margin, worse phase, wide | 66.626 | 72.115 | 75.742 | deg | at least 55 | met | extracted core |
| Op-amp phase margin, worse phase, narrow | 62.843 | 68.178 | 71.645 | deg | at least 55 | met | extracted core |
| Integrator settling to 0.1%, 0.4 V rising step, wide | 38.68 | 54.21 | 88.17 | ns | at most 110 | met | extracted core in the filter |
| Bias error after trim, both supply ends | 0.388 | 2.447, worst over vdd | 3.228 | % | at most 5 | met | extracted core |
| Bias error at code 1000, before trim | -14.128 | 2.447, largest over vdd | 21.942 | % | no limit | reported | extracted core |
| Trimmed bias drift, -40 to 85 C | -17.392 | -17.303, largest over vdd | -16.468 | % | no limit | reported | extracted core |
| Op-amp input offset, sigma of 30 samples | tt only | 3.6163 | tt only | mV | at most 5 | met | extracted core |
| Supply power, corner tone, wide | tt only | 0.56386 | tt only | mW | at most 2.5 | met | extracted core in the filter |
| Supply power, corner tone, narrow | tt only | 0.15261 | tt only | mW | at most 0.7 | met | extracted core in the filter |
| Model against transistors, gain at fc, wide | 0.0018 | 0.0025 | 0.0025 | dB | at most 0.25 | met | model |
| Model against transistors, gain at fc, narrow | 0.0023 | 0.0024 | 0.0024 | dB | at most 0.25 | met | model |
| SNDR, 0.5 Vpp near fc/5, DC to fc (estimate), wide | 55.67 | 56.6 | 57.79 | dB | at least 60 | missed (stretch) | model |
| SNDR, 0.5 Vpp near fc/5, DC to fc (estimate), narrow | 55.92 | 56.84 | 58.1 | dB | at least 60 | missed (stretch) | model |
| Gain at fc/4, wide | tt only | -0.0187 | tt only | dB | at least -0.3, at most 0.3 | met | extracted core in the filter |
| Gain at fc/4, narrow | tt only | -0.0187 | tt only | dB | at least -0.3, at most 0.3 | met | extracted core in the filter |
| Gain at 4 fc, wide | -23.085 | -23.083 | -23.082 | dB | at most -20 | met | extracted core in the filter |
| Gain at 4 fc, narrow | -23.084 | -23.081 | -23.079 | dB | at most -20 | met | extracted core in the filter |
| Start-up after a 10 us supply ramp, wide | 0 | 0 | 0.229 | us | at most 10 | met | extracted core |
| Start-up after a 10 us supply ramp, narrow | 0 | 0 | 0.41 | us | at most 10 | met | extracted core |
| Control register bench, failures | tt only | 0 | tt only |  | at most 0 | met | logic, Icarus |
| Control register, routing and DRC violations | tt only | 0 | tt only |  | at most 0 | met | logic, OpenROAD |
| Control register, worst slack | tt only | 0.2491 | tt only | ns | at least 0 | met | logic, OpenROAD |
| Switch stress, any two terminals, wide | 1.7742 | 1.967 | 2.1457 | V | at most 1.98 | missed | extracted core in the filter |
| Switch stress, any two terminals, narrow | 1.7842 | 1.978 | 2.1569 | V | at most 1.98 | missed | extracted core in the filter |
| Switch junction forward bias, wide | 0.1873 | 0.1954 | 0.1954 | V | at most 0.2 | met | extracted core in the filter |
| Switch junction forward bias, narrow | 0.1873 | 0.1951 | 0.1951 | V | at most 0.2 | met | extracted core in the filter |
| Integrator settling to 0.1%, 0.4 V falling step, wide | 35.62 | no run at 27 C | 59.24 | ns | at most 110 | met | extracted core in the filter |
| Integrator settling to 0.1%, 0.4 V steps, narrow | 108.31 | no run at 27 C | 337.32 | ns | at most 440 | met | extracted core in the filter |
| Phase margin of the drawn core alone, wide | 66.626 | 72.115 | 75.742 | deg | at least 55 | met | extracted core |
| Phase margin of the drawn core alone, narrow | 62.843 | 68.178 | 71.645 | deg | at least 55 | met | extracted core |

These rows are not met, with their worst figure and the reason:

- SNDR, 0.5 Vpp near fc/5, DC to fc (estimate) (sndr): worst 55.67 dB at ff narrow=0, against at least 60. A stretch row, which gates nothing.
- Switch stress, any two terminals (switch_stress): worst 2.1569 V at ff narrow=1, against at most 1.98. Worst 2.157 V at ff, narrow (1.98 V limit; met at tt and ss): the summing node sum1 still dips below VSS at the start of phase 1, putting p1e's 1.98 V plus the dip across the nfet that joins r1 to sum1, and the bootstrapped switches' internal nodes read 1.991 to 1.996 V at ff, VDD plus the clock edges' feedthrough, so no change at the summing node alone meets the row. Three recorded attempts (design notes, summing node dips below VSS): early phases ahead of their phase (taken back), wider bootstrap clock drivers and XMOFF (under 1 mV), 1 pF on v1 (kept, from 2.23 V).

## Noise and SNDR

Noise is not simulated by ngspice in a clocked circuit, so every noise figure comes from the
real-number model in Icarus. The model adds the kT/C of each switched capacitor and the op-amp's
white and flicker noise, whose densities are taken from a .noise run of the corner's op-amp. Its
distortion comes from the op-amp's DC gain over the output swing alone. These figures are
estimates.

Model figures at tt (model bench, estimates):

| Figure | Printed as | Unit | wide | narrow |
|---|---|---|---|---|
| Model against transistors, gain at fc | err_db | dB | 0.0025 | 0.0024 |
| SNDR, 0.5 Vpp near fc/5, DC to fc | sndr_db | dB | 56.6 | 56.84 |
| Distortion alone, same tone (noise off) | sdr_db | dB | 92.34 | 94.52 |
| Op-amp DC gain fed to the model | a0_db | dB | 74.378 | 74.456 |
| Op-amp DC gain, output 0.25 V below VCM | a0_low_db | dB | 72.155 | 72.689 |
| Op-amp DC gain, output 0.25 V above VCM | a0_high_db | dB | 74.98 | 74.972 |
| Op-amp GBW fed to the model | gbw_mhz | MHz | 33.956 | 10.567 |
| Op-amp slew rate fed to the model | slew_v_us | V/us | 23.15 | 5.818 |
| Op-amp input white noise (.noise) | noise_nv_rthz | nV/rtHz | 25.661 | 43.056 |
| Op-amp input flicker at 1 kHz (.noise) | flicker_nv_rthz_1khz | as printed | 614.2 | 623.94 |
| cunit_ff | cunit_ff | fF | 248.65 | 248.65 |
| gain_fc_db | gain_fc_db | dB | -3.0332 | -3.033 |
| tone_gain_fc_db | tone_gain_fc_db | dB | -3.0028 | -3.0027 |
| units_ca | units_ca | as printed | 4 | 4 |
| units_cb | units_cb | as printed | 4 | 4 |
| units_cc | units_cc | as printed | 3 | 3 |
| units_cd | units_cd | as printed | 5 | 5 |
| units_ci1 | units_ci1 | as printed | 9 | 9 |
| units_ci2 | units_ci2 | as printed | 11 | 11 |
| window_gain_fc_db | window_gain_fc_db | dB | -3.0053 | -3.0051 |

## Output timing

VOUT is updated in phase 2 (CLK low) and is valid at the end of phase 2 only. At the start of
phase 1 the loop capacitor connects to VOUT, which moves by up to 89 mV (114 mV at ss in the
narrow mode) and settles within 25 ns. These figures come from the second design review, on the
schematic of the first-cut circuit (finding R19), and no sign-off row measures them. The gains
above are sampled at the end of phase 2.

## Changing the mode

The bias follows NARROW at once, while the clock comes from outside. The narrow bias at 4 MHz
slews a 0.4 V step for about 64 ns and the output errs by about 20% until the clock drops. These
figures come from the second design review, on the schematic of the first-cut circuit (finding
R22). To avoid the error:

- When narrowing, lower the clock to 1 MHz first, then set NARROW.
- When widening, clear NARROW first, then raise the clock to 4 MHz.

## Drawn core

The bias with its trim ladder and the op-amp are drawn in Magic and extracted. From the
core run of 2026-12-25 20:49 UTC:

| Cell | Area (um2) | Extracted wiring (fF) | DRC | LVS |
|---|---|---|---|---|
| bias | 10348 | 531.36 | pass, no violation | pass, 50 devices and 9 ports match |
| opamp | 2247.5 | 291.81 | pass, no violation | pass, 21 devices and 6 ports match |

![Drawn core: bias (left) and op-amp (right), from make layout](core_layout.png)

## Plots

The response in both modes, from the model's sweep (model):

![Response over frequency, both modes, model](response.png)

The corner tone at tt in the wide mode, from the dulbq run of
2026-12-25 21:10 UTC (extracted core in the filter):

![Corner tone, tt, wide mode, extracted core in the filter](tone_tt_wide.png)

## Open items

These items of the pending list stand against a release:

- switch_forward_bond: in make crossings (doc/crossings.md) the tone run at tt with bond wires (1 nH, 0.2 ohm in VDD and VSS) reads 0.2021 V wide and 0.2017 V narrow against the 0.2 V of switch_forward, which is met at every locked corner (worst 0.1954 V): the summing-node dip and the bond wires' bounce add. Same cause as switch_stress, with the recorded attempts in the design notes (summing node dips below VSS, and the bootstrapped switch's precharge pfet)
