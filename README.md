# dulbq

dulbq is a switched-capacitor low-pass biquad on SKY130 for the zero-IF baseband of a sub-GHz
narrowband receiver. Its -3 dB corner sits at fs/20 in two speeds: the wide channel has 200 kHz
from a 4 MHz clock and the narrow channel 50 kHz from 1 MHz, with the op-amp bias cut fourfold.
It runs from 1.62 to 1.98 V at -40 to 85 C. Two stray-insensitive integrators form an LDI loop
with Butterworth damping (Q of 0.707) and 0 dB DC gain. The signal is referred to the 0.6 V
ground VCM, which comes from outside. The op-amps' inputs and the resets of their capacitor
plates sit on VREF, about 0.23 to 0.35 V, which the bias block makes, so the PMOS input pairs
keep their headroom and no summing node is pulled below VSS.

```
                      +------------- cb (phase 1) <-------------------------+
                      |                                                     |
 VIN --bootsw--> ca --+--> [ opamp, ci1, cd damping ] --v1--bootsw--> cc --> [ opamp, ci2 ] --> VOUT
                 (phase 2 sample)   integrator 1                (phase 1 sample)  integrator 2
                                    updates in phase 1                            updates in phase 2

 CLK --------------> clkgen --> p1, p2, early p1e, p2e and complements --> every switch
 NARROW, TRIM[3:0] -> bias ----> ib1 (integrator 1), ib2 (integrator 2): 10 uA wide, 2.5 uA narrow
                          \---> VREF (resets of the op-amp-side plates), VREFA (op-amp inputs)
       ^
 SCK, SDI, CSB, RSTB -> dulbq_ctrl (optional 5-bit register, rtl/dulbq_ctrl.sv)
```

## Results

From `signoff run signoff/dulbq.toml` and `signoff run signoff/core.toml` in the `.ci/run` of a
clean clone of commit 83fe301 on 2026-12-26 (reports of 17:52 and 16:35 UTC, each run's
spec/table.md and spec/values.csv; that run took 4764 s on 8 cores). The bias, with its VREF generator, and both op-amps are
drawn in Magic and simulated from their extracted netlists in every row; the switches, clock
generator and capacitor arrays are schematics with junction areas and estimated wire loads.
"Extracted core" marks rows whose bench holds only the bias and op-amps, "extracted core in the
filter" rows that also hold the schematic blocks. Worst value over the corners tt (1.8 V, 27 C),
ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 85 C, res and cap low), both modes and the
listed temperatures.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain at fs/20, 0.5 Vpp | -3.4 to -2.6 dB | -3.031 dB | ff, narrow | extracted core in the filter |
| Gain at fc/4 (passband, tt) | -0.3 to 0.3 dB | -0.017 dB | tt, both modes | extracted core in the filter |
| Gain at 4 fc (stopband) | at most -20 dB | -23.05 dB | ss, narrow | extracted core in the filter |
| Op-amp DC gain | at least 66 dB | 74.8 dB | ff, wide, 85 C | extracted core |
| Phase margin, worse of both phases | at least 55 deg | 61.0 deg | ff, wide, -40 C | extracted core |
| Phase margin of the drawn core (core_pm) | at least 55 deg | 61.0 deg | ff, wide, -40 C | extracted core |
| Integrator settling to 0.1% of 0.4 V, rising | at most 110 ns | 72.0 ns | ss, -40 C | extracted core in the filter |
| Settling, falling step (own row) | at most 110 ns | 69.4 ns | ss, 85 C | extracted core in the filter |
| Settling, narrow mode at 1 MHz, both steps (own row) | at most 440 ns | 322.8 ns | ss, rising, -40 C | extracted core in the filter |
| Bias error after trim | at most 5% | 3.2% | ff, 1.62 V | extracted core |
| Bias spread before trim (reported) | none | -14.1% to +21.9% | ss, ff | extracted core |
| Trimmed bias drift, 27 to -40 C (reported) | none | -17.4% to -16.5% | largest at ss, 1.62 V | extracted core |
| Trimmed bias drift, 27 to 85 C (reported) | none | +13.7% to +14.4% | largest at ss, 1.62 V | extracted core |
| Op-amp offset sigma, 30 samples | at most 5 mV | 1.71 mV | tt | extracted core |
| Power, wide | at most 2.5 mW | 0.956 mW | tt | extracted core in the filter |
| Power, narrow | at most 0.7 mW | 0.296 mW | tt | extracted core in the filter |
| Start-up after a 10 us ramp | at most 10 us | 3.22 us | ss, narrow | extracted core |
| Switch stress, any two terminals (own row) | at most 1.98 V | 1.996 V, unmet | ff | extracted core in the filter |
| Switch junction forward bias (own row) | at most 0.2 V | 0.129 V | ff, narrow | extracted core in the filter |
| Op-amp tail VSD (own row) | at least 0.15 V | 0.258 V | ss, wide, -40 C | extracted core |
| Op-amp junction forward bias (own row) | at most 0.2 V | 0 V | every corner | extracted core |
| VREF error at the end of a phase after a 0.7 pC reset (own row) | at most 1 mV | 0.34 mV | tt, wide | extracted core in the filter |
| Model against transistors, gain at fc | at most 0.25 dB | 0.0094 dB | tt, wide | model against the extracted core in the filter |
| SNDR at 0.5 Vpp, DC to fc, worst of 3 seeds (stretch) | at least 60 dB | 59.7 dB, unmet | ff, narrow | model (estimate) |
| Control logic bench | 0 failures | 0 | | logic, Icarus |
| Control logic flow | 0 violations, slack at least 0 | 0, 0.249 ns | fast corner, hold | logic, OpenROAD |
| DRC, LVS of bias and op-amp | 0 errors, match | 0 errors, match | | drawn core |

The switch stress row misses by 16 mV at ff because the clock drivers' outputs couple above VDD
on their falling edges (design notes, clock drivers overshoot VDD). The summing nodes no longer
dip below VSS. The specification's drift row (bias_drift) is the larger of the two drift ends, here the cold
one, and the datasheet gives all three. The SNDR is a stretch row that gates nothing, and the figure is an estimate from
.noise. Rows and targets not met are listed in signoff/pending, which the tests print, with the
reference's supply rejection and the narrow mode's power against the plan's 0.28 mW. The
fully differential version is not built yet and is listed there too. doc/datasheet.md gives
every row over the corners, the reported figures (VOUT's step at the start of phase 1, the
mode-change error, VREF's recovery and supply move), the pins, the control register and the
model's figures. The crossings outside CI are in doc/crossings.md (make crossings of
2026-12-26, on this circuit): every figure is met but switch_stress at ff fets with res and cap
high (2.005 V), from the same clock edges, and switch_forward holds 0.119 V with bond wires.

## Use

```
make sim CORNER=ss MODE=fast    # whole filter on the corner tone: gain_fc_db and p_mw
make trim CORNER=ff             # trim search at 27 C and 1.8 V, judged at both supply ends, drift to -40 and 85 C
make switches                   # switch on-resistance at ss, 1.62 V, -40 and 85 C into doc/switches.md
make model CORNER=ss MODE=fast  # model against the transistors: block runs, tone run, model gain and SNDR
make logic                      # control register and model in Icarus, failures = N
make flow                       # control register through the stock OpenROAD flow, violations and worst slack
make datasheet                  # doc/datasheet.md and its plots from the last make test
make test                       # tcltests, signoff run on every configuration, signoff/pending
```

```
make layout                     # bias and op-amp drawn by layout/core.tcl into build/layout
make lvs                        # signoff extract: LVS of both cells, extracted netlists in build/extracted
make crossings                  # each block's shortest bench at the crossings, into doc/crossings.md (3 cores, or CROSSINGS_CORES)
```

CORNER is tt, ss or ff and MODE is fast (wide, 4 MHz) or slow (narrow, 1 MHz). Every target
prints whether its figures come from the schematic, the extracted core or the model. Once `make
layout` has run, every bench simulates the extracted bias and op-amp, and `make model` draws
the core first. `make datasheet` needs the runs of a whole `make test` in build/signoff, and
rewrites doc/datasheet.md, doc/tone_tt_wide.png, doc/core_layout.png and doc/response.png, which
are committed as generated files. `make caps` types out the capacitor arrays again from
cells/caps.tcl.

The test command is `make test`, which is what .ci/run calls after it installs its packages. It
draws the core, runs the tcltests, runs `signoff run` on signoff/dulbq.toml and
signoff/core.toml side by side, and prints signoff/pending.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. `signoff run` judges every row of the specification over the corners and mismatch. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, `SIGNOFF FAIL` that something else failed. |
| ngspice 45 | every bench |
| sky130A PDK under $PDK_ROOT | nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po and their corners, Magic's device generators |
| Magic 8.3 | draws the core from layout/core.tcl; signoff extracts it |
| KLayout | DRC inside signoff, and the picture of the core |
| Icarus Verilog 13 | the model and the control register's testbench |
| OpenROAD flow scripts, Yosys, OpenROAD | the control register on sky130hd, from $FLOW_HOME |
| tclsh 8.6 with tcllib | measurements, the trim search, tcltest, the datasheet |
| gnuplot | the datasheet's plots |
| GNU make | the targets above |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | input | signal around VCM, 0.5 Vpp full scale |
| VOUT | output | updated in phase 2, held through phase 1 |
| VCM | input | 0.6 V signal ground |
| CLK | input | fs, 50% duty |
| NARROW | input | 1 selects the narrow channel |
| TRIM[3:0] | input | bias trim code, 1000 at reset |

With the control register (rtl/dulbq_ctrl.sv), NARROW and TRIM[3:0] come from its outputs and
the register adds SCK, SDI, CSB and RSTB. A 5-bit frame {NARROW, TRIM[3:0]}, MSB first, loads on
the rising edge of CSB. The datasheet gives the port's timing and the order of a mode change.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one block a file: bias, opamp, tgate, bootsw, nsw, clkgen, the generated capacitor arrays and the top dulbq.spice |
| model | the real-number model, its Icarus testbenches and the response sweep |
| rtl | the control register and the top view that drives the model from it |
| flow | the control register's OpenROAD flow configuration, constraints and timing script |
| benches | sign-off decks and the command benches (trim, start-up, model, logic, flow) |
| meas | measurements and the trim search in Tcl |
| layout | the Magic Tcl that draws the bias and the op-amp |
| tests | tcltests, their cases and the planted faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | the datasheet, design notes, the review table, the crossings and recorded sweeps |
