# dulbq datasheet

This file is written by `make datasheet` (doc/datasheet.tcl) from the sign-off runs listed
below. Edit the generator, not this file.

dulbq is a second-order switched-capacitor low-pass filter on SKY130 for the zero-IF baseband of a
sub-GHz narrowband receiver. Its -3 dB corner sits at fs/20: 200 kHz from a 4 MHz clock in the
wide mode and 50 kHz from 1 MHz in the narrow mode, where the op-amp bias is cut fourfold. Two
stray-insensitive integrators form an LDI loop with Butterworth damping (Q of 0.707) and 0 dB DC
gain. The signal is referred to a 0.6 V ground (VCM) from outside, and the op-amp inputs and the
resets of their capacitor plates sit on VREF, about 0.23 to 0.35 V, made on chip. The Miller
nulling resistor of each op-amp is a triode nfet whose gate follows a replica of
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

The filter meets its rows at code 1000, where the bias is untrimmed and lies as far from its
target as the row of the bias error at code 1000 gives, and drifts over temperature as the drift
rows give for each end of the range (27 to -40 C and 27 to 85 C). Writing the code that the trim
search picks brings the bias within 5% of its target (bias trim rows), and it must be written
again after every reset.

The control register's flow times the port with CSB rising at least 50 ns after the last
rising edge of SCK and SDI held until 10 ns after SCK falls. A faster port is not timed.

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
| dulbq | 1.6c | 2026-12-26 17:52 UTC | OPEN |
| core | 1.6c | 2026-12-26 16:35 UTC | PASS |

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
| Gain at the corner fs/20, 0.5 Vpp, wide | -3.0273 | -3.0241 | -3.0241 | dB | at least -3.4, at most -2.6 | met | extracted core in the filter |
| Gain at the corner fs/20, 0.5 Vpp, narrow | -3.0307 | -3.0286 | -3.0268 | dB | at least -3.4, at most -2.6 | met | extracted core in the filter |
| Op-amp DC gain, wide | 74.793 | 78.168 | 80.197 | dB | at least 66 | met | extracted core |
| Op-amp DC gain, narrow | 76.481 | 78.227 | 79.521 | dB | at least 66 | met | extracted core |
| Op-amp phase margin, worse phase, wide | 61.022 | 66.192 | 70.261 | deg | at least 55 | met | extracted core |
| Op-amp phase margin, worse phase, narrow | 62.222 | 67.505 | 70.768 | deg | at least 55 | met | extracted core |
| Integrator settling to 0.1%, 0.4 V rising step, wide | 33.79 | 44.94 | 72.04 | ns | at most 110 | met | extracted core in the filter |
| Bias error after trim, both supply ends | 0.388 | 2.447, worst over vdd | 3.228 | % | at most 5 | met | extracted core |
| Bias error at code 1000, before trim | -14.128 | 2.447, largest over vdd | 21.942 | % | no limit | reported | extracted core |
| Trimmed bias drift, larger end of 27 to -40 C and 27 to 85 C | -17.392 | -17.303, largest over vdd | -16.468 | % | no limit | reported | extracted core |
| Trimmed bias drift, 27 to -40 C | -17.392 | -17.303, largest over vdd | -16.468 | % | no limit | reported | extracted core |
| Trimmed bias drift, 27 to 85 C | 13.73 | 14.361, largest over vdd | 14.448 | % | no limit | reported | extracted core |
| Op-amp input offset, sigma of 30 samples | tt only | 1.7064 | tt only | mV | at most 5 | met | extracted core |
| Supply power, corner tone, wide | tt only | 0.95596 | tt only | mW | at most 2.5 | met | extracted core in the filter |
| Supply power, corner tone, narrow | tt only | 0.29607 | tt only | mW | at most 0.7 | met | extracted core in the filter |
| Model against transistors, gain at fc, wide | 0.008 | 0.0094 | 0.0094 | dB | at most 0.25 | met | model |
| Model against transistors, gain at fc, narrow | 0.0039 | 0.0045 | 0.0055 | dB | at most 0.25 | met | model |
| SNDR, 0.5 Vpp near fc/5, DC to fc (estimate), wide | 60.4 | 61.46 | 62.69 | dB | at least 60 | missed (stretch) | model |
| SNDR, 0.5 Vpp near fc/5, DC to fc (estimate), narrow | 59.69 | 60.62 | 61.88 | dB | at least 60 | missed (stretch) | model |
| Gain at fc/4, wide | tt only | -0.017 | tt only | dB | at least -0.3, at most 0.3 | met | extracted core in the filter |
| Gain at fc/4, narrow | tt only | -0.0172 | tt only | dB | at least -0.3, at most 0.3 | met | extracted core in the filter |
| Gain at 4 fc, wide | -23.123 | -23.08 | -23.057 | dB | at most -20 | met | extracted core in the filter |
| Gain at 4 fc, narrow | -23.069 | -23.059 | -23.049 | dB | at most -20 | met | extracted core in the filter |
| Start-up after a 10 us supply ramp, wide | 0 | 1.016 | 2.945 | us | at most 10 | met | extracted core |
| Start-up after a 10 us supply ramp, narrow | 0 | 1.306 | 3.224 | us | at most 10 | met | extracted core |
| Control register bench, failures | tt only | 0 | tt only |  | at most 0 | met | logic, Icarus |
| Control register, routing and DRC violations | tt only | 0 | tt only |  | at most 0 | met | logic, OpenROAD |
| Control register, worst slack | tt only | 0.2491 | tt only | ns | at least 0 | met | logic, OpenROAD |
| Switch stress, any two terminals, wide | 1.6806 | 1.8434 | 1.9963 | V | at most 1.98 | missed | extracted core in the filter |
| Switch stress, any two terminals, narrow | 1.6807 | 1.8434 | 1.9962 | V | at most 1.98 | missed | extracted core in the filter |
| Switch junction forward bias, wide | 0.1035 | 0.12 | 0.1248 | V | at most 0.2 | met | extracted core in the filter |
| Switch junction forward bias, narrow | 0.1033 | 0.1199 | 0.1285 | V | at most 0.2 | met | extracted core in the filter |
| Highest clock output, share of VDD, wide | 100.82 | 101.11 | 101.68 | % | no limit | reported | extracted core in the filter |
| Highest clock output, share of VDD, narrow | 100.82 | 101.11 | 101.65 | % | no limit | reported | extracted core in the filter |
| VOUT step at the start of phase 1, wide | 80.56 | 89.92 | 96.95 | mV | no limit | reported | extracted core in the filter |
| VOUT step at the start of phase 1, narrow | 101.43 | 111.03 | 119.17 | mV | no limit | reported | extracted core in the filter |
| VOUT back within 1 mV in phase 1, wide | 25.71 | 30.76 | 36.8 | ns | no limit | reported | extracted core in the filter |
| VOUT back within 1 mV in phase 1, narrow | 78.34 | 101.93 | 135.34 | ns | no limit | reported | extracted core in the filter |
| Op-amp tail source-drain voltage, wide | 0.2579 | 0.4906 | 0.7051 | V | at least 0.15 | met | extracted core |
| Op-amp tail source-drain voltage, narrow | 0.3242 | 0.5759 | 0.806 | V | at least 0.15 | met | extracted core |
| Op-amp junction forward bias, wide | 0 | 0 | 0 | V | at most 0.2 | met | extracted core |
| Op-amp junction forward bias, narrow | 0 | 0 | 0 | V | at most 0.2 | met | extracted core |
| Integrator settling to 0.1%, 0.4 V falling step, wide | 33.53 | no run at 27 C | 69.37 | ns | at most 110 | met | extracted core in the filter |
| Integrator settling to 0.1%, 0.4 V steps, narrow | 110.36 | no run at 27 C | 322.78 | ns | at most 440 | met | extracted core in the filter |
| VREF error at the end of a phase, wide | 0.3004 | 0.3403 | 0.3403 | mV | at most 1 | met | extracted core in the filter |
| VREF error at the end of a phase, narrow | 0.0467 | 0.1077 | 0.2091 | mV | at most 1 | met | extracted core in the filter |
| VREF back within 1 mV after a 0.7 pC reset, wide | 52.204 | 68.705 | 92.307 | ns | no limit | reported | extracted core in the filter |
| VREF back within 1 mV after a 0.7 pC reset, narrow | 89.66 | 119.42 | 161.01 | ns | no limit | reported | extracted core in the filter |
| VREF move for a 20 mV supply step, wide | 0.4144 | 0.4323 | 0.4841 | mV | no limit | reported | extracted core in the filter |
| VREF move for a 20 mV supply step, narrow | 0.4125 | 0.4299 | 0.4801 | mV | no limit | reported | extracted core in the filter |
| VREFA move for a 20 mV supply step, wide | 0.4127 | 0.4301 | 0.4805 | mV | no limit | reported | extracted core in the filter |
| VREFA move for a 20 mV supply step, narrow | 0.4125 | 0.4298 | 0.48 | mV | no limit | reported | extracted core in the filter |
| Integrator error, narrow bias at 4 MHz (mode change out of order), narrow | -4.647 | -4.647, largest over direction | 0.948 | % | no limit | reported | extracted core in the filter |
| Integrator error, wide bias at 1 MHz (mode change in order), wide | 0.003 | 0.005 | 0.01 | % | no limit | reported | extracted core in the filter |
| Phase margin of the drawn core alone, wide | 61.022 | 66.192 | 70.261 | deg | at least 55 | met | extracted core |
| Phase margin of the drawn core alone, narrow | 62.222 | 67.505 | 70.768 | deg | at least 55 | met | extracted core |

These rows are not met, with their worst figure and the reason:

- SNDR, 0.5 Vpp near fc/5, DC to fc (estimate) (sndr): worst 59.69 dB at ff narrow=1, against at least 60. A stretch row, which gates nothing.
- Switch stress, any two terminals (switch_stress): worst 1.9963 V at ff narrow=0, against at most 1.98. Worst 1.9963 V at ff (1.98 V limit; met at tt and ss; 2.0053 V at the ff, res and cap high crossing of make crossings), now from the clock outputs: p1 and p2 rise 16 mV above VDD at ff when their driver's input edge couples through its gate-drain capacitance, and the transmission gates' nfets see that against VSS. The summing nodes stay above VSS since the op-amps moved to VREF. Recorded attempts (design notes, clock drivers overshoot VDD): a stiffer driver pfet, slower pre-driver edges, make-before-break drivers, and a switching window that pulls every output towards the other rail, which met the row but cost 0.068 mW at tt, wide and three times the simulation time of every whole-filter bench, and was not kept.

## Noise and SNDR

Noise is not simulated by ngspice in a clocked circuit, so every noise figure comes from the
real-number model in Icarus. The model adds the kT/C of each switched capacitor and the op-amp's
white and flicker noise, whose densities are taken from a .noise run of the corner's op-amp,
with the noise of VREFA against VREF added in power (the reference's common noise cancels). Its
distortion comes from the op-amp's DC gain over the output swing alone. These figures are
estimates.

Model figures at tt (model bench, estimates):

| Figure | Printed as | Unit | wide | narrow |
|---|---|---|---|---|
| Model against transistors, gain at fc | err_db | dB | 0.0094 | 0.0045 |
| SNDR, 0.5 Vpp near fc/5, DC to fc | sndr_db | dB | 61.46 | 60.62 |
| Distortion alone, same tone (noise off) | sdr_db | dB | 96.17 | 98.29 |
| Op-amp DC gain fed to the model | a0_db | dB | 78.168 | 78.227 |
| Op-amp DC gain, output 0.25 V below VCM | a0_low_db | dB | 75.954 | 76.46 |
| Op-amp DC gain, output 0.25 V above VCM | a0_high_db | dB | 78.764 | 78.746 |
| Op-amp GBW fed to the model | gbw_mhz | MHz | 36.349 | 11.213 |
| Op-amp slew rate fed to the model | slew_v_us | V/us | 28.657 | 7.126 |
| Op-amp input white noise (.noise) | noise_nv_rthz | nV/rtHz | 14.592 | 29.223 |
| Op-amp input flicker at 1 kHz (.noise) | flicker_nv_rthz_1khz | nV/rtHz | 242.59 | 276.14 |
| Op-amp input noise density at 1 kHz (.noise) | noise_nv_rthz_1khz | nV/rtHz | 148.64 | 194.5 |
| Op-amp input noise density at 1 MHz (.noise) | noise_nv_rthz_1mhz | nV/rtHz | 13.571 | 25.859 |
| Op-amp GBW with integrator 2's load, fed to the model | gbw2_mhz | MHz | 37.288 | 11.6 |
| Third harmonic at fc, model, same window as the transistors | hd3_model_db | dB | -56.19 | -56.19 |
| Third harmonic at fc, transistors | hd3_tone_db | dB | -55.23 | -55.33 |
| VREFA against VREF, noise density at 1 kHz (.noise) | ref_nv_rthz_1khz | nV/rtHz | 137.3 | 150.48 |
| VREFA against VREF, noise density at 1 MHz (.noise) | ref_nv_rthz_1mhz | nV/rtHz | 21.236 | 19.554 |
| SNDR, noise seed 1 | sndr_db_seed1 | dB | 61.76 | 60.93 |
| SNDR, noise seed 2 | sndr_db_seed2 | dB | 61.65 | 60.84 |
| SNDR, noise seed 3 | sndr_db_seed3 | dB | 61.46 | 60.62 |
| Transistors' gain at fc over the model's window | tone_gain_fc_db | dB | -2.9931 | -2.998 |
| Model's gain at fc over the same window | window_gain_fc_db | dB | -3.0026 | -3.0025 |
| Model's gain at fc in steady state | gain_fc_db | dB | -3.0305 | -3.0304 |
| cunit_ff | cunit_ff | fF | 248.65 | 248.65 |
| units_ca | units_ca | as printed | 4 | 4 |
| units_cb | units_cb | as printed | 4 | 4 |
| units_cc | units_cc | as printed | 3 | 3 |
| units_cd | units_cd | as printed | 5 | 5 |
| units_ci1 | units_ci1 | as printed | 9 | 9 |
| units_ci2 | units_ci2 | as printed | 11 | 11 |

## Output timing

VOUT is updated in phase 2 (CLK low) and is valid at the end of phase 2 only. At the start of
phase 1 the loop capacitor connects to VOUT, which moves and settles back as the rows of the VOUT
step at the start of phase 1 give (tone bench, every corner and mode). The gains above are
sampled at the end of phase 2.

## Changing the mode

The bias follows NARROW at once, while the clock comes from outside. Between the two steps of
a mode change the bias and the clock disagree. Out of order, the narrow bias runs at 4 MHz and
the first integrator misses a 0.4 V step at the end of its phase by the share that the row of
the narrow bias at 4 MHz gives. In order, the wide bias runs at 1 MHz, which the other mode-change
row shows to be harmless (mode_change bench, the settle bench's circuit and step). So:

- When narrowing, lower the clock to 1 MHz first, then set NARROW.
- When widening, clear NARROW first, then raise the clock to 4 MHz.

## Drawn core

The bias with its trim ladder and the op-amp are drawn in Magic and extracted. From the
core run of 2026-12-26 16:35 UTC:

| Cell | Area (um2) | Extracted wiring (fF) | DRC | LVS |
|---|---|---|---|---|
| bias | 37835 | 1913.9 | pass, no violation | pass, 84 devices and 11 ports match |
| opamp | 3167.5 | 380.1 | pass, no violation | pass, 21 devices and 6 ports match |

![Drawn core: bias (left) and op-amp (right), from make layout](core_layout.png)

## Plots

The response in both modes, from the model's sweep (model):

![Response over frequency, both modes, model](response.png)

The corner tone at tt in the wide mode, from the dulbq run of
2026-12-26 17:52 UTC (extracted core in the filter):

![Corner tone, tt, wide mode, extracted core in the filter](tone_tt_wide.png)

## Open items

These items of the pending list stand against a release:

- dulbq_fd: the fully differential version with common-mode feedback (its locked rows in signoff/dulbq_fd.limits.toml) is not built yet: no op-amp, common-mode loop, top, benches or configuration of its own
- bias_matching: the bias layout's matching repairs are not drawn yet: the beta multiplier's pair is not interleaved, the trim segments are single strips of unequal length, and neither the resistor group nor the pair has a ring; they come with the drawing of the remaining blocks
- vref_supply_rejection: 10 mV of supply ripple reaches VOUT 30.7 dB down at 100 kHz, tt, wide (31.0 dB at 25 kHz, narrow), against 50.8 dB (44.0 dB) with VREF and VREFA held ideal, in the review's schematic runs: VREF follows VDD by 0.215 mV per 10 mV, mostly the core current's own supply dependence through the VREF resistor. The plan asks the generator not to lower the filter's supply rejection; cascoding the core's pfet mirrors and the generator's copy needs a redrawn bias
- power_narrow_budget: the narrow mode draws 0.296 mW at tt (signoff run, tone bench) against the plan's 0.28 mW target that leaves the fully differential version room; the VREF reference takes 40 uA of it (generator 10, two follower legs 20, replica 10). The locked 0.7 mW limit is met
