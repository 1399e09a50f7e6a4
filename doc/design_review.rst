Design review
=============

The plan was reviewed before design by reading and hand calculation. Each finding is kept
below with the case that fails, its severity, the fix taken and the test or run that covers it.
Status is as of the last full ``signoff run`` of signoff/dulbq.toml and signoff/core.toml, with
the bias and the op-amp drawn and extracted and every other block on its schematic. N1 is a
later case found by reading the plan against the locked start-up row. R12 to R22 come from the
second review of the first-cut circuit and of the plan for the drawn core, the model and the
control logic, R23 to R41 from the third review and the review of the plan beyond the table,
and V1 to V5 from the review of the built reference above VSS.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A PMOS pair with its gates at VCM needs its sources above the 1.62 V rail at ss and -40 C.
     - Serious
     - Non-inverting inputs at VSS. The op-amp side of every capacitor switches between VSS
       and the summing node, the signal side stays on VCM and the outputs rest at VCM.
     - opamp_ac prints tail_vsd_v at every corner and temperature.
     - Closed: 0.376 V at ss and -40 C, wide (the plan asks for 0.25 V).
   * - R2
     - A plain transmission gate is off from about 0.75 to 1.0 V at ss, -40 C, 1.62 V, so the
       upper half of the tone never reaches the capacitors.
     - Serious
     - VIN, v1 and VOUT switch through bootsw (nfet gate boosted to VDD above the signal, body
       on the boosted node). VCM uses tgate, the summing nodes nsw.
     - ``make switches`` (doc/switches.md) at ss, 1.62 V, -40 and 85 C. The tone bench at ss in
       both modes.
     - Closed: bootsw at most 0.633 kohm from 0.25 to 0.95 V. Gain at fc -3.03 dB at ss.
   * - R3
     - The triode nulling nfet's gate needs 1.6 to 1.7 V at ss and -40 C with body effect, so it
       falls into weak inversion and the margin collapses.
     - Serious
     - Nulling nfet and replica with body at source (isolated p-well), second stage in weak
       inversion, so the gate sits at 1.35 V at ss, -40 C, 1.62 V.
     - opamp_ac prints null_vov_v and replica_vsd_v. opamp_pm at every corner. core_pm waits
       for the drawn core.
     - Closed: core_pm met at every corner, mode and temperature on the extracted op-amp and
       bias (signoff/core.toml). Replica VSD 0.19 V at ss, -40 C after the R12 resizing.
   * - R4
     - Margin measured in the integrating phase only. In the hold phase beta is about 0.95 and
       the margin was estimated at 46 degrees.
     - Serious
     - opamp_ac breaks each op-amp's loop at both phases' loads, taken from the arrays' unit
       counts, and prints the worst margin.
     - opamp_ac, every corner, -40, 27 and 85 C, both modes.
     - Closed on the schematic: worst 73.6 degrees (ff, narrow, 85 C).
   * - R5
     - A step through the input alone moves the output about 0.13 V, so the settle row could
       pass on a smaller step.
     - Serious
     - The settle bench steps the input and feedback paths together by amounts from the unit
       counts, prints step_v and refuses the figure unless it is 0.4 V within 2%.
     - settle at every corner. tcltest settle-2 rejects a 0.126 V step.
     - Closed: the guard refused a 0.366 V step on the first run (see the design notes).
   * - R6
     - A plain binary search can stop a step away, the step grows at res high, and the range of
       a 2% step barely reaches ff.
     - Serious
     - A step of 3.7% of R (about 4% of the current), four and three spare codes at ss and ff,
       nfet 8/8 output legs, ladder switches under 4% of a step, successive approximation then a
       comparison with both neighbours, search at 1.8 V and 27 C whatever supply is judged.
     - tcltests trim-1 to trim-4 (1/R-squared ladder, target 0.9 step above a code, rising and
       falling). trim bench at every corner and both supply ends.
     - Closed: worst trimmed error 3.6% (ff, 1.62 V).
   * - R7
     - The start-up row passed with the bias dead, because zero current is a solution and it is
       "within 2% of its final value" at once.
     - Serious
     - The start-up bench prints a failing time unless every output ends within 30% of its
       target, and prints the start-up branch current once started.
     - The fault tests/faults/startup_kick_off.patch must fail spec:startup. 100 ns and 1 ms
       ramps were run once in the bias block's own benches at code 1000.
     - Closed for the row and the fault. ``make crossings`` runs the start-up with 100 ns and 1 ms
       ramps at ss and ff in both modes (doc/crossings.md).
   * - R8
     - At the reset code the constant-gm current at ss and -40 C was estimated at 0.55 to 0.7 of
       nominal, so the slew is 12 to 15 V/us.
     - Minor
     - Budgets stated at ss and -40 C. At code 1000 the bias as built gives 7.1 uA there (0.71 of
       nominal, from the bias block's own run).
     - settle at ss, -40 C.
     - Closed: 76 ns at ss, -40 C.
   * - R9
     - DC gain falls 4 to 6 dB from tt to ff and 85 C.
     - Minor
     - Target 74 dB at tt, sized at ff and 85 C first.
     - opamp_ac at every corner and temperature.
     - Closed: worst 72.3 dB (ss, 85 C).
   * - R10
     - The switch time constant is about 4.5 ns with two switches in the path, not under 1 ns.
     - Minor
     - Budget under 5 ns.
     - ``make switches``, settle.
     - Closed.
   * - R11
     - CI time was not measured.
     - Minor
     - Time the first tone run and shorten the records if needed.
     - The first tone run took 88 s at tt, wide (4 tone periods recorded after 2 to settle),
       with a stand-in bias while the bias block was being designed. The whole ``signoff run``
       took 9 to 10 minutes on 8 cores and .ci/run 522 to 599 s.
     - Closed for the schematic rows.
   * - N1
     - At the reset code the start-up row cannot hold every output within 30% of its target,
       because the untrimmed spread adds to the temperature drift. With the planned bias both
       ss, -40 C and ff, 85 C fail. With the bias as built, code 1000 ends at -28.7% at ss,
       -40 C, 1.62 V and at +37.8% at ff, 85 C, 1.98 V (wide).
     - Serious
     - The start-up bench runs at the code that the trim search picks for that process at 27 C
       and 1.8 V. The bias runs in moderate to weak inversion, where it drifts -18.7% and +17.5%
       at the corner ends, and the trim step was widened to 3.7% of R to cover the resistor
       spread at that inversion level. The control register resets to code 1000, and the
       datasheet asks for the trimmed code after every reset. No centring of code 1000 meets
       both ends, because their ratio (1.383/0.709 = 1.95) exceeds that of the window
       (1.3/0.7 = 1.86).
     - startup and trim at every corner (bias_drift and its two ends reported). Start-up bench
       runs of a copy with the code held at 1000 on the extracted core: +38.3% at ff, 85 C,
       1.98 V and -29.1% at ss, -40 C, 1.62 V (wide), +38.6% and -28.8% (narrow).
     - Closed on the extracted core, with the reset code's spread stated in the datasheet.

Review of the changes
---------------------

The changes from the plan (start-up at the trimmed code, the bias in moderate to weak inversion
with a 3.7% step, the shared r1 node of integrator 1, the phase assignment and unit counts, the
op-amp's n-well and replica, and the bootstrapped switch's body connection) were reviewed once
more in the same way, by reading and with short ngspice runs of copies of the blocks. No
serious fault was found. The minor findings:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - The start-up row holds the trim pins at the trimmed code from power-up. A part whose code
       comes from the planned control register, which resets to 1000, powers up at +37.8% (ff,
       85 C, 1.98 V, wide) until the code is written. The bias still starts at every code from
       0 to 15 with 10 us and 100 ns ramps.
     - Minor
     - The assumption is written in the design notes. The case is listed in signoff/pending
       until the control logic is built and the drift is reduced or the register's sequence
       covers it.
     - Start-up transients at code 1000 in the review's own runs (ss and ff at -40 and 85 C).
     - Open, listed (startup_reset_code).
   * - C2
     - One trim step is 4.6 to 4.9% of the current at ss near code 5, not about 4%. With the
       supply moving the current by about 1.8% either way, the trimmed error can reach about
       4.2% against the 5% limit.
     - Minor
     - The design notes state the step as 4 to 5% of the current. The trim row holds with a
       worst of 3.6%.
     - trim at every corner and both supply ends.
     - Closed, margin noted.
   * - C3
     - The design notes said v1 swings 0.8 times as far as the output. At fc v1 is 0.81 of the
       input and 1.15 of the output.
     - Minor
     - The design notes were corrected.
     - Hand calculation from the unit counts.
     - Closed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R12
     - The nulling nfet, with its gate fixed by the replica, conducts at most about 1.5 ib from comp
       to first while the Miller capacitor must carry up to 3 ib, so large steps slew at about half
       the rate that the tail allows.
     - Serious
     - Replica diode XMzr 3/0.5 and nulling nfet XMz 12/0.5 (two fingers), 1:4 at equal length.
       XMz now carries 3.8 to 4.5 ib with 0.2 V across it, and the nulling gate stays at 1.43 V at
       ss, -40 C, 1.62 V.
     - Rows settle_falling and settle_narrow (rising and falling, narrow at 1 MHz) of
       signoff/dulbq.toml at every corner; opamp_ac prints null_vov_v and replica_vsd_v.
     - Closed (figures in the README).
   * - R13
     - At ff, 85 C, 1.98 V the bootstrapped switch's precharge pfet saw 2.0 V and a 0.3 V forward
       drain-to-well bias, and the gate-discharge node floated above VDD.
     - Serious
     - Bootstrap capacitor doubled, mid driven by an inverter of onb, mid discharged ahead of bot,
       XMSTART's body on bot, XMPRE 2 um wide. Forward bias in the switch 0.12 V.
     - Rows switch_stress and switch_forward of signoff/dulbq.toml print the worst over every
       device of every switch on the corner tone, both modes, every corner.
     - Open: 1.99 V across XMSTART and the transmission gates at ff (VDD plus the clock edges'
       feedthrough), and the summing-node dip of R20. Both listed in signoff/pending.
   * - R14
     - The start-up bench read @m parameters of the bias's devices, which extraction renumbers,
       and its fault patched the schematic only.
     - Serious
     - The bench judges the kick device from nets (kick_vsg_v, v(vdd) - v(xbias.sense)). The fault
       patches cells/bias.spice and layout/bias.tcl and is built with make layout.
     - startup at every corner on the extracted bias; the fault fails spec:startup.
     - Closed.
   * - R15
     - A layout fault that breaks the common centroid is seen by no check.
     - Serious
     - The layout fault leaves the deep n-well out under the nulling nfet.
     - tests/faults/nulling_well_missing.patch fails lvs in signoff/core.toml.
     - Closed.
   * - R16
     - The model's planted fault cannot fail model_agree, because both sides read the same block
       runs and the gain at fc is set by capacitor ratios.
     - Serious
     - Plant a circuit slip that the model does not read (a plain transmission gate as the input
       switch).
     - fault_model with the model.
     - Closed: a plain transmission gate moved the gain at ss, wide by only 0.21 dB (design
       notes), so the planted slip is a plain nfet (nsw) as the input switch, -3.60 dB against
       -3.03 dB. tests/faults/input_switch_nfet.patch must fail spec:model_agree.
   * - R17
     - The decks stepped at a fixed 1 ns, so the narrow runs cost four times the wide ones, and CI
       had no time margin once the core is drawn.
     - Serious
     - The largest step of each transient follows its clock: a 250th of the period in the tone and
       response benches, a thousandth in the settle bench.
     - One narrow tone run before and after (design notes); .ci/run's wall time.
     - Closed (figures in the design notes).
   * - R18
     - The op-amps' sampled thermal noise brings the SNDR to about 62 dB, 2 dB above the stretch row.
     - Minor
     - The model adds the op-amp's noise from .noise, marked as an estimate.
     - sndr with the model.
     - Closed: the model adds the white and the flicker density of .noise (finding M1). The
       stretch row is then missed, with its worst figure printed by sign-off and the datasheet.
   * - R19
     - VOUT moves up to 114 mV at the start of phase 1 and is valid at the end of phase 2 only.
     - Minor
     - The datasheet states it. The tone and response benches sample at the end of phase 2.
     - The datasheet.
     - Closed: the datasheet's Output timing section states it, with the review's figures marked
       as such. No sign-off row measures the phase-1 step.
   * - R20
     - The summing nodes dip to -0.27 V at the clock edges.
     - Minor
     - Early phases rising ahead of their phase were tried and taken back: sum1's dip stayed at
       -0.28 V and the settle step grew 3% at ff, -40 C (design notes).
     - switch_forward on the tone bench.
     - Closed for switch_forward by 1 pF on v1 (worst 0.1954 V at every corner). switch_stress
       stays listed at 2.157 V after three recorded attempts (design notes).
   * - R21
     - The control register's bit count, cleared by CSB, races the load on CSB's rising edge.
     - Minor
     - The count restarts with the first SCK of a frame; the bench sends 4, 5, 6 and 13 bits.
     - logic_bench.
     - Closed: logic_bench met with 0 failures. The count now restarts on a token flipped by
       CSB's fall (finding L1). tests/faults/frame_count_wraps.patch must fail spec:logic_bench.
   * - R22
     - Narrowing at 4 MHz cuts the slew to about 6 V/us until the clock drops.
     - Minor
     - The datasheet gives the order of a mode change.
     - The datasheet.
     - Closed: the datasheet's Changing the mode section gives the order, with the review's
       figures marked as such.

Review of the second changes
----------------------------

The repairs above (nulling sizes, the bootstrapped switch, the early phases that were tried and
taken back) and the drawn core were read once more in the same way, with short ngspice runs of
copies of the blocks and tone runs at ss and ff in both modes.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - sum1 still dips to -0.25 to -0.29 V at ss and ff with the early phases rising ahead of
       their phase, so switch_forward misses at ss and ff and switch_stress at ff.
     - Serious
     - 1 pF on v1 (XCv1). The early-phase change was taken back.
     - switch_stress and switch_forward on the tone bench.
     - switch_forward closed (0.1954 V). switch_stress open at 2.157 V, listed.
   * - D2
     - The nulling gate reads 1.466 V at ss, -40 C, 1.62 V with res low and up to 1.506 V at code
       0000, over the 1.45 V budget, with the replica source near its saturation voltage.
     - Minor
     - Written in the design notes. No row fails there, and the crossings hold the phase margin.
     - opamp_ac at the ss_rc_low crossing (doc/crossings.md).
     - Open, noted.
   * - D3
     - The nulling resistance is 3 to 4/gm of XM6 wide and 2.2 to 2.7/gm narrow, not the same
       multiple in both modes.
     - Minor
     - The op-amp's comments and the design notes state the ratio by mode.
     - opamp_pm in both modes.
     - Closed.
   * - D4
     - With the early phases rising ahead, the gap from p2 falling to p1e rising was 1.68 ns at ff,
       -40 C, 1.98 V.
     - Minor
     - Moot: the early phases again rise after their phase.
     - settle at ff, -40 C.
     - Closed.
   * - D5
     - mid leads the bootstrapped gate by up to 0.2 V in the first cycle after start, 3 mV once
       running.
     - Minor
     - None needed. The stress rows are judged over the recorded periods after the start.
     - The review's switch bench at ss, -40 C.
     - Closed.

Review of the model and the control logic
-----------------------------------------

The model, its bench and tests, the control register with its testbench and fault, and the flow
script were read once by a reviewer who had no part in them, with Icarus runs of copies (the
model, the register's RTL and its routed netlist). ngspice and the flow were not run in this
review. The planted fault's -3.60 dB was taken from the patch's header.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - The model left out op-amp flicker. At ss, wide the bench's .noise read 181 nV/rtHz at
       10 kHz against a white floor of 23 nV/rtHz, and the excess alone limits the SNDR to about
       61 dB. The white floor was also the lowest density from fs to GBW, not its mean.
     - Medium
     - Flicker as a sum of first-order sections, fitted to .noise from 1 kHz to fc, enters each
       integrator as a slow input error. The white floor is the power mean from fs to GBW.
     - model-flicker-1, model-flicker-2, model-noise-1 and model-icarus-5 (tcltests), sndr with
       the model.
     - Closed. SNDR at ss, wide went from 60.05 to 57.79 dB, so the stretch row is missed.
   * - M2
     - The model had no distortion, so sndr_db was an SNR. With noise off it read 205.8 dB.
     - Medium
     - 1/A0 follows the output swing through A0 measured at VCM and 0.25 V below and above it.
       The bench prints the distortion alone as sdr_db.
     - model-icarus-6 (tcltest), the model bench.
     - Closed. sdr_db 96.9 dB at ss, wide.
   * - L1
     - CSB low, three bits, an RSTB pulse, five bits, CSB high loaded the last five bits,
       because reset set the tokens apart.
     - Medium
     - The token flips on CSB's fall, and reset leaves the tokens equal and the count at seven.
     - logic_bench, case "reset in a frame, five bits after it", which fails on the old RTL.
     - Closed.
   * - L2
     - With CSB unknown at the release of RSTB the routed netlist keeps its outputs unknown
       until the next reset, while the RTL reads CSB as high. The bench's check 1 ns after CSB
       rose gave 15 false failures on the netlist.
     - Low
     - The datasheet asks for CSB high and SCK low before RSTB rises. The bench checks 10 ns
       after CSB rises.
     - logic_bench. The netlist was simulated by the reviewer only.
     - Closed in the documents. No gate-level bench runs in CI.
   * - L3
     - The testbench's bias checks used the model's own trim step and exponent, so they could
       not disagree with the model.
     - Low
     - The bench checks 10 uA and 2.5 uA at code 1000, 4 to 5% per code step and the ladder's
       reach of -18% and +30%.
     - logic_bench.
     - Closed.
   * - F1
     - No fault found in the flow script or its constraints. The slow corner is timed at
       ss_100C_1v60 only, and the fast at ff_n40C_1v95, the kit's nearest to 1.98 V.
     - None
     - None needed.
     - flow_slack.
     - Noted.

Third review and the plan beyond the table
------------------------------------------

The landed filter with its drawn core was read and run again (findings R23 to R35), and the plan
for the reference above VSS, the noise floor, the drawing of every block and the fully
differential version was read by one more reviewer (R36 to R41). Figures in the status column
come from the sign-off runs named in the README unless a run is named here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R23
     - cc and cd join v1 at p1's rise, v1 drops 0.18 V and sum1 follows it below VSS, so the
       nfet joining r1 to sum1 sees 2.16 V and the summing junctions conduct, at ff, narrow,
       -40 C.
     - Serious
     - The op-amps' inputs move to VREFA and the resets of r1 and r2 to VREF, about 0.25 V,
       made in the bias block. The pair has its own n-well on its tail.
     - switch_stress and switch_forward at every corner and mode; the bond-wire tone runs of
       make crossings; tail_headroom (opamp_ac's tail_vsd_v, at least 0.15 V).
     - Closed for the summing nodes: switch_forward 0.129 V at worst, 0.119 V in the bond-wire runs, tail VSD 0.258 V at ss, -40 C. switch_stress stays open at 1.996 V from the clock outputs (R24).
   * - R24
     - p1 reaches 2.000 V at ff, -40 C, 1.98 V, and 16 to 27 mV above VDD at the three corners,
       because the driver's rising input couples through its gate-drain capacitance.
     - Serious
     - Rearranging the drivers (a switching window that pulls each output towards the other rail) met it, but cost 0.068 mW at tt, wide and three times the whole-filter simulation time, and was not kept (design notes).
     - clock_peak (tone bench, highest clock output as a share of VDD, at most 100%) and
       switch_stress at every corner and mode.
     - Open, listed with switch_stress in signoff/pending: clock_peak reads 100.8 to 101.7% of VDD.
   * - R25
     - The SNDR is set by op-amp 1's sampled white noise and the mirror's flicker: 56.6 dB wide
       and 56.8 dB narrow at tt in the model.
     - Serious
     - Cc from 0.72 to 1.46 pF with the tail (3 to 6 ib) and the second stage (10 to 15 ib), the
       mirror at L 4 um, the pair 48/0.5 in weak inversion. The reference's own noise is kept
       common to VREF and VREFA (see R37).
     - The model bench's sndr_db, the worst of three seeds, at every corner and mode; the
       op-amp's .noise at 1 kHz and 1 MHz in the datasheet.
     - SNDR 59.7 to 62.7 dB over the corners and modes (60.6 dB narrow and 61.5 dB wide at tt), against the plan's aim of 62 dB; the stretch row misses at ff and ss, narrow. Op-amp noise 149 nV/rtHz at 1 kHz, 13.6 nV/rtHz at 1 MHz at tt, wide.
   * - R26
     - Swapping two of the pair's fingers leaves DRC, LVS and every row unchanged, so nothing
       checked the common centroid.
     - Serious
     - tests/centroid.test reads the drawn positions from Magic's extraction of a fresh drawing
       and requires the pair's and the mirror's centroids to coincide within 5 nm, with a dummy
       at each end of each row.
     - tests/centroid.test, which also applies tests/faults/pair_fingers_swapped.patch to a copy
       and must report the pair's centroids 527 nm apart. The beta multiplier's layout claims
       no matching, so it is not checked (see R31).
     - Closed.
   * - R27
     - The extraction added 32.6 fF from comp to out, a metal4 cover over the Miller capacitor's
       metal3 plate, so the phase margin read 1.3 degrees high.
     - Serious
     - The top plate is reached by a narrow metal4 strap. doc/design.md gives the new
       extraction's figures.
     - The extracted op-amp (signoff/core.toml, core_pm).
     - Closed: 5.2 fF from comp to out.
   * - R28
     - The datasheet typed the phase-1 step of VOUT, the mode-change figures and the bias at
       code 1000.
     - Serious
     - The tone bench's post measures VOUT's step at the start of phase 1 and its settling at
       every corner and mode. The mode_change bench (the settle deck with the bias and the clock
       of the two states of a mode change) gives the error of a 0.4 V step at the end of a
       phase. The datasheet reads both from the run and refers to the bias rows for code 1000.
     - phase1_step, phase1_settle, mode_change_slip and mode_change_order (reported rows);
       tone-phase and mode tcltests in tests/meas.test.
     - Closed.
   * - R29
     - make sim and make trim called the extracted core "schematic".
     - Serious
     - Both targets print the source that the run's own cell netlists give
       (doc/datasheet.tcl source).
     - sheet-source-1 to sheet-source-9 in tests/datasheet.test, both cases.
     - Closed.
   * - R30
     - inp and inn trunks saw 1.73 and 1.15 fF of neighbours; the out bus ran 0.14 um from the
       pair's gate bars.
     - Minor
     - Trunks in mirror-image order (first, inp, tail, inn, mirror); the out bus over 3 um away.
     - The extracted op-amp.
     - Closed: 13.30 and 13.35 fF in total.
   * - R31
     - The bias layout's pair is not interleaved, the trim segments are unequal single strips,
       and the resistor group and the pair have no rings.
     - Minor
     - Comes with the drawing of the remaining blocks.
     - None yet.
     - Open, listed in signoff/pending as bias_matching.
   * - R32
     - model_agree barely reacts to the op-amp figures; the model's distortion was never compared
       with the transistors; integrator 2 reused integrator 1's GBW.
     - Minor
     - The model bench prints the third harmonic of the same window for the model and the
       transistors (hd3_model_db, hd3_tone_db) and takes integrator 2's GBW from its own block
       run with integrator 2's load (gbw2_mhz). The trim step, current exponent, phase gap and
       summing-node parasitic stay typed in the model.
     - model-hd3 and model-icarus-7 tcltests; the model bench.
     - Closed: hd3 -56.2 dB (model) against -55.2 dB (transistors) at tt, wide; gbw2 37.3 against 36.3 MHz.
   * - R33
     - The README cited earlier run times; the port timing left out what the flow assumes.
     - Minor
     - The README names the runs behind its table. The datasheet states that the flow times CSB
       rising 50 ns after the last SCK rise and SDI held 10 ns after SCK falls.
     - The README and the datasheet.
     - Closed.
   * - R34
     - r1 floats between p2e and p1e and reached 0.20003 V of forward bias at ff, narrow, -40 C.
     - Minor
     - With r1 and r2 reset to VREF, their dips stay above VSS.
     - switch_forward.
     - Closed: switch_forward met at every corner.
   * - R35
     - The model's SNDR moved by 0.4 dB between seeds; datasheet.test left files behind.
     - Minor
     - The model bench prints three seeds and judges the worst. datasheet.test removes what it
       writes.
     - The model bench; the tcltests.
     - Closed.
   * - R36
     - A pair well tied to the tail also held the VDD-side dummies, forward-biasing them by
       0.68 V at ff, 85 C.
     - Serious
     - The pair has its own n-well with its tap ring on tail, 1.8 um from the bias row's VDD
       well, and its dummies have every terminal on tail.
     - opamp_well_forward (opamp_ac's well_forward_v, at most 0.2 V, every corner); the
       extracted op-amp's supply current against the schematic's (supply_ua).
     - Closed: 0 V at every corner; 321.6 against 320.0 uA at ff, 85 C, wide.
   * - R37
     - One node for the op-amp inputs and the resets fails the settle row, because cc follows v1
       into the reset node.
     - Serious
     - VREF, an open nfet follower of four legs with 7.2 pF, takes the resets. VREFA, a replica
       leg on the same gate with its own 7.2 pF, feeds the op-amps. An RC copy of VREF, as the
       plan had it, kept the resets' kicks, whose average follows the signal (design notes).
     - settle, settle_falling and settle_narrow; vref_phase_end (vref bench, at most 1 mV at
       the end of every phase after a 0.7 pC reset); model_agree.
     - Closed: settle 72.0 ns, falling 69.4 ns, narrow 322.8 ns at ss; VREF within 0.34 mV at every phase end; model_agree 0.0094 dB.
   * - R38
     - The fully differential version would put CI at 45 to 58 minutes; response.sp still
       stepped at 1 ns.
     - Serious
     - Every transient's largest step follows from its clock period (response.sp at a 250th,
       settle.sp at a thousandth); records hold whole periods. Each new bench was timed at one
       corner before it joined CI.
     - CI's wall time in the closing record of each change.
     - The clean-clone CI of this change took 1881 s on 8 cores with nothing else running (spec 1481 s, faults 390 s), over the 30 minutes it aims at. The whole-filter benches take most of it (response 58, tone 60, settle 57, model 23 core-minutes in an earlier clean-clone run, from its run folders' times).
   * - R39
     - A common-mode loop through the second stages' PMOS loads would have a unity gain of about
       GBW/185.
     - Serious
     - For the fully differential version: a switched-capacitor sense shifts the output common
       mode to where a small inverting error amplifier works, and that amplifier drives the
       first stage's NMOS loads, so one loop holds both stages.
     - cmfb_pm of dulbq_fd and its start-up at ss, narrow.
     - Open: the fully differential version is not built yet (signoff/pending, dulbq_fd).
   * - R40
     - Scaling Cc fourfold with only the tail drops the rising slew at ss to about 10 V/us.
     - Minor
     - Cc doubled, with the tail and the second stage scaled together.
     - The model bench's slew_v_us; settle.
     - Closed: slew 28.7 V/us at tt, wide in the model bench (19.0 V/us at ss by the op-amp's block runs).
   * - R41
     - A stiffer driver moved the overshoot by under 1 mV; slower pre-driver edges ate the early
       phases' advance.
     - Minor
     - As R24.
     - clock_peak; the settle bench at ff, -40 C (its 2% step guard sees a lost advance).
     - Open, as R24.

Review of the reference above VSS
---------------------------------

The built reference (VREF generator, follower legs, replica for VREFA), the resized op-amp and
the benches' start from VREFA were read once by a reviewer who had no part in them, with
schematic runs of a copy: supply ripple on the whole filter, the trimmed code, power-up without
initial conditions, mode changes with the clock running, the op-amp at the crossings, and the
settle bench at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - 10 mV of supply ripple at 100 kHz reaches VOUT 30.7 dB down at tt, wide (31.0 dB at
       25 kHz, narrow), against 50.8 dB (44.0 dB) with VREF and VREFA held ideal. VREF moves
       0.215 mV for 10 mV of VDD, 0.175 mV of it the core current through the VREF resistor,
       and in band the filter passes a common move of the references 1.26 times.
     - Serious
     - Not fixed. The core's pfet mirrors and XM43 need cascodes, or the generator a
       supply-independent leg. Both change the drawn bias.
     - vref_supply and vrefa_supply (vref bench, reported). No whole-filter supply row yet.
     - Open, listed in signoff/pending (vref_supply_rejection).
   * - V2
     - Narrow-mode power at tt is 0.296 mW against the plan's 0.28 mW (wide 0.956 mW against
       1.0 mW). The reference takes 40 uA of it in the narrow mode.
     - Serious
     - Not fixed. The generator and the replica could run at a quarter of their current in the
       narrow mode at the same density.
     - power_narrow (locked limit 0.7 mW, met).
     - Open, listed in signoff/pending (power_narrow_budget).
   * - V3
     - At the code that the trim search picks at ff (1101), VREFA falls from 0.241 to 0.199 V
       at -40 C, narrow, because the trim moves the core resistor but not VREF's, and the lowest
       summing or reset node on the tone falls to 0.002 V.
     - Minor
     - Not fixed. VREF's resistor could take the trim, or VREF could sit about 40 mV higher.
       No row runs the filter at a trimmed code.
     - The reviewer's tone runs at codes 1000 and 1101.
     - Open, in the design notes.
   * - V4
     - clock_peak misses at tt and at ff, narrow, and switch_stress at ff, narrow (1.9963 V)
       now comes from the clock nets, not from the summing nodes.
     - Serious
     - The clock drivers (R24, R41).
     - clock_peak, switch_stress.
     - Open, listed with switch_stress in signoff/pending.
   * - V5
     - The nulling gate reads 1.466 V at ss fets with res low, -40 C, 1.62 V against its
       1.45 V budget, with the replica source still saturated (same as D2).
     - Minor
     - None needed: the phase margin there is 62.7 degrees.
     - opamp_ac at the ss_rc_low crossing.
     - Open, noted.

The reviewer found no fault in VREF against VREFA at DC (0.17 mV or less over 12 cases, 0.41 to
0.47 mV sigma with mismatch), in VREF's recovery after the 0.7 pC reset, in the follower legs'
headroom and leakage, in a power-up from 0 V without initial conditions (the gain settles to
the same -3.024 dB), in a mode change with the clock running, or in the op-amp at the crossings.
