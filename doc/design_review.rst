Design review
=============

The plan was reviewed before design by reading and hand calculation. Each finding is kept
below with the case that fails, its severity, the fix taken and the test or run that covers it.
Status is as of the last full ``signoff run`` of signoff/dulbq.toml and signoff/core.toml, with
the bias and the op-amp drawn and extracted and every other block on its schematic. N1 is a
later case found by reading the plan against the locked start-up row. R12 to R22 come from the
second review of the first-cut circuit and of the plan for the drawn core, the model and the
control logic.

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
     - startup and trim at every corner (bias_drift reported). Start-up bench runs of a copy
       with the code held at 1000 on the extracted core: +38.3% at ff, 85 C, 1.98 V and -29.1%
       at ss, -40 C, 1.62 V (wide), +38.6% and -28.8% (narrow).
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
