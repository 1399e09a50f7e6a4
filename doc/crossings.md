# Crossings of the operating ranges

dulbq is signed off at three locked corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high)
and ff (1.98 V, 85 C, res and cap low). The specification's ranges (1.62 to 1.98 V, -40 to 85 C,
every process and passive corner) also allow combinations that none of them covers. Before the
corners count as closed, each block's shortest bench is run once at those crossings, outside CI, as
the specification asks under "Sign-off check". This note records that run.

## How the runs are made

`make crossings` runs benches/crossings.tcl, which starts one `signoff sim` for each bench and
crossing on benches/crossings.toml, with at most 8 cores busy and one ngspice thread a run. That
configuration includes signoff/dulbq.toml and adds the crossing corners and two mismatch rows, so
every figure below is held to the same row as in CI, the specification's or the project's own. Each
run keeps its folder under build/crossings, and its printed output beside it (RUN.out). The figures
are read from the run's spec/values.csv, the limit and the standing from signoff's row line.

- Slow and hot is ss with res and cap high at 1.62 V and 85 C. Fast and hot at low supply is ff with
  res and cap low at 1.62 V and 85 C.
- Passives against transistors: ff fets with res and cap high at 1.98 V and 85 C, where the least
  bias current meets the lowest output resistance and the most leakage, and ss fets with res and cap
  low at 1.62 V and -40 C, where the largest current meets the least headroom and the smallest
  capacitors bring the loop crossover nearest the second pole.
- At these four crossings we run opamp_ac, settle, trim, startup and tone. The op-amp and integrator
  benches take the crossing's temperature in place of their rows' sweep. The trim bench searches at
  27 C and 1.8 V and judges at 27 C by design, so only its process, passives and supply follow the
  crossing, and at the first two crossings it repeats the locked ss and ff cases at 1.62 V.
- Start-up also runs with supply ramps of 100 ns and 1 ms from 0 V, at ss and ff in both modes, in
  place of the bench's 10 us (its ramp parameter).
- Bond wires: the tone bench feeds VDD and the filter's VSS each through 1 nH and 0.2 ohm (the
  fixture's bond parameter), at tt and ss in both modes. No on-chip decoupling is drawn beyond the
  cells' own capacitance, so none is added. With bond at 0 the fixture keeps plain shorts.
- Mismatch: the corner tone in the wide mode over 6 samples at tt, for the capacitor ratios, and the
  trim bench over 4 samples at tt and at ff, for the trim ladder. signoff runs sample k under seed
  k. Only the sampled rows are recorded from these runs, because their nominal figures repeat the
  locked tt and ff cases, and the tone run, held in the wide mode, would hold its narrow power row
  to a wide figure.
- The switch deck of `make switches` runs at the four crossing corners straight in ngspice, on the
  schematic switches. Its 2 kohm limits are the design budgets of the switch on-resistance rather
  than rows of the specification.
- Not run: the response bench, the offset bench and the model. The response bench would add two
  whole-filter transients a crossing to a run whose tone runs already take most of its time. The
  op-amp offset is CI's own mismatch row, and the model bench runs at every corner in CI.

A figure's standing is signoff's verdict on its row in that run. Where one figure of a row is
outside, it is the one that signoff names as the worst.

## Outcome

The last run made 230 figures in 37 runs and took 22.8 minutes of wall time on 8 cores. The Circuit
column gives the drawn core (bias and op-amp) of each signoff run, here extracted core. Every other
cell ran from its schematic, as did the switch deck.

Figures that missed their limit, or stand in a row that did:

- ff_rc_high_tone, switch_stress at ff_rc_high narrow=0: 2.0053 V against at most 1.98 (missed)
- ff_rc_high_tone, switch_stress at ff_rc_high narrow=1: 2.0016 V against at most 1.98 (missed)

Every run ran.

## Slow and hot, fast and hot at low supply

| Crossing | Bench | Row | Where | Mode | Figure | Limit | Standing | Circuit | Run |
|---|---|---|---|---|---|---|---|---|---|
| ss, res and cap high, 1.62 V, 85 C | tone | gain_fc | ss_hot narrow=0 | wide | -3.0265 dB | at least -3.4, at most -2.6 | met | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | gain_fc | ss_hot narrow=1 | narrow | -3.028 dB | at least -3.4, at most -2.6 | met | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | power_wide | ss_hot narrow=0 | wide | 0.836816346 mW | at most 2.5 | met | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | power_narrow | ss_hot narrow=1 | narrow | 0.259815114 mW | at most 0.7 | met | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | switch_stress | ss_hot narrow=0 | wide | 1.684 V | at most 1.98 | met | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | switch_stress | ss_hot narrow=1 | narrow | 1.6858 V | at most 1.98 | met | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | switch_forward | ss_hot narrow=0 | wide | 0.106 V | at most 0.2 | met | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | switch_forward | ss_hot narrow=1 | narrow | 0.106 V | at most 0.2 | met | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | clock_peak | ss_hot narrow=0 | wide | 101.101 % | no limit | reported | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | clock_peak | ss_hot narrow=1 | narrow | 101.076 % | no limit | reported | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | phase1_step | ss_hot narrow=0 | wide | 84.66 mV | no limit | reported | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | phase1_step | ss_hot narrow=1 | narrow | 112.57 mV | no limit | reported | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | phase1_settle | ss_hot narrow=0 | wide | 23.44 ns | no limit | reported | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | tone | phase1_settle | ss_hot narrow=1 | narrow | 118.28 ns | no limit | reported | extracted core | ss_hot_tone |
| ss, res and cap high, 1.62 V, 85 C | settle | settle | ss_hot temp=85.0 | wide | 71.24 ns | at most 110 | met | extracted core | ss_hot_settle |
| ss, res and cap high, 1.62 V, 85 C | settle | settle_falling | ss_hot direction=-1 temp=85.0 | wide | 69.37 ns | at most 110 | met | extracted core | ss_hot_settle |
| ss, res and cap high, 1.62 V, 85 C | settle | settle_narrow | ss_hot direction=1 narrow=1 temp=85.0 | narrow | 197.73 ns | at most 440 | met | extracted core | ss_hot_settle |
| ss, res and cap high, 1.62 V, 85 C | settle | settle_narrow | ss_hot direction=-1 narrow=1 temp=85.0 | narrow | 186.35 ns | at most 440 | met | extracted core | ss_hot_settle |
| ss, res and cap high, 1.62 V, 85 C | opamp_ac | opamp_dc_gain | ss_hot narrow=0 temp=85.0 | wide | 76.738 dB | at least 66 | met | extracted core | ss_hot_opamp_ac |
| ss, res and cap high, 1.62 V, 85 C | opamp_ac | opamp_dc_gain | ss_hot narrow=1 temp=85.0 | narrow | 77.262 dB | at least 66 | met | extracted core | ss_hot_opamp_ac |
| ss, res and cap high, 1.62 V, 85 C | opamp_ac | opamp_pm | ss_hot narrow=0 temp=85.0 | wide | 70.261 deg | at least 55 | met | extracted core | ss_hot_opamp_ac |
| ss, res and cap high, 1.62 V, 85 C | opamp_ac | opamp_pm | ss_hot narrow=1 temp=85.0 | narrow | 70.768 deg | at least 55 | met | extracted core | ss_hot_opamp_ac |
| ss, res and cap high, 1.62 V, 85 C | opamp_ac | tail_headroom | ss_hot narrow=0 temp=85.0 | wide | 0.3585 V | at least 0.15 | met | extracted core | ss_hot_opamp_ac |
| ss, res and cap high, 1.62 V, 85 C | opamp_ac | tail_headroom | ss_hot narrow=1 temp=85.0 | narrow | 0.4557 V | at least 0.15 | met | extracted core | ss_hot_opamp_ac |
| ss, res and cap high, 1.62 V, 85 C | opamp_ac | opamp_well_forward | ss_hot narrow=0 temp=85.0 | wide | 0.0 V | at most 0.2 | met | extracted core | ss_hot_opamp_ac |
| ss, res and cap high, 1.62 V, 85 C | opamp_ac | opamp_well_forward | ss_hot narrow=1 temp=85.0 | narrow | 0.0 V | at most 0.2 | met | extracted core | ss_hot_opamp_ac |
| ss, res and cap high, 1.62 V, 85 C | trim | bias_trim | ss_hot temp=27 vdd=1.62 | both | 1.518 % | at most 5 | met | extracted core | ss_hot_trim |
| ss, res and cap high, 1.62 V, 85 C | trim | bias_spread | ss_hot temp=27 vdd=1.62 | both | -14.128 % | no limit | reported | extracted core | ss_hot_trim |
| ss, res and cap high, 1.62 V, 85 C | trim | bias_drift | ss_hot temp=27 vdd=1.62 | both | -17.392 % | no limit | reported | extracted core | ss_hot_trim |
| ss, res and cap high, 1.62 V, 85 C | startup | startup | ss_hot narrow=0 | wide | 0.99 us | at most 10 | met | extracted core | ss_hot_startup |
| ss, res and cap high, 1.62 V, 85 C | startup | startup | ss_hot narrow=1 | narrow | 1.292 us | at most 10 | met | extracted core | ss_hot_startup |
| ss, res and cap high, 1.62 V, 85 C | vref | vref_phase_end | ss_hot narrow=0 | wide | 0.2751 mV | at most 1 | met | extracted core | ss_hot_vref |
| ss, res and cap high, 1.62 V, 85 C | vref | vref_phase_end | ss_hot narrow=1 | narrow | 0.1905 mV | at most 1 | met | extracted core | ss_hot_vref |
| ss, res and cap high, 1.62 V, 85 C | vref | vref_recovery | ss_hot narrow=0 | wide | 91.237 ns | no limit | reported | extracted core | ss_hot_vref |
| ss, res and cap high, 1.62 V, 85 C | vref | vref_recovery | ss_hot narrow=1 | narrow | 155.56 ns | no limit | reported | extracted core | ss_hot_vref |
| ss, res and cap high, 1.62 V, 85 C | vref | vref_supply | ss_hot narrow=0 | wide | 0.4896 mV | no limit | reported | extracted core | ss_hot_vref |
| ss, res and cap high, 1.62 V, 85 C | vref | vref_supply | ss_hot narrow=1 | narrow | 0.4855 mV | no limit | reported | extracted core | ss_hot_vref |
| ss, res and cap high, 1.62 V, 85 C | vref | vrefa_supply | ss_hot narrow=0 | wide | 0.486 mV | no limit | reported | extracted core | ss_hot_vref |
| ss, res and cap high, 1.62 V, 85 C | vref | vrefa_supply | ss_hot narrow=1 | narrow | 0.4855 mV | no limit | reported | extracted core | ss_hot_vref |
| ff, res and cap low, 1.62 V, 85 C | tone | gain_fc | ff_low_vdd narrow=0 | wide | -3.0271 dB | at least -3.4, at most -2.6 | met | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | gain_fc | ff_low_vdd narrow=1 | narrow | -3.0307 dB | at least -3.4, at most -2.6 | met | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | power_wide | ff_low_vdd narrow=0 | wide | 1.142949528 mW | at most 2.5 | met | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | power_narrow | ff_low_vdd narrow=1 | narrow | 0.355805784 mW | at most 0.7 | met | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | switch_stress | ff_low_vdd narrow=0 | wide | 1.6491 V | at most 1.98 | met | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | switch_stress | ff_low_vdd narrow=1 | narrow | 1.649 V | at most 1.98 | met | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | switch_forward | ff_low_vdd narrow=0 | wide | 0.1103 V | at most 0.2 | met | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | switch_forward | ff_low_vdd narrow=1 | narrow | 0.1101 V | at most 0.2 | met | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | clock_peak | ff_low_vdd narrow=0 | wide | 100.996 % | no limit | reported | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | clock_peak | ff_low_vdd narrow=1 | narrow | 100.905 % | no limit | reported | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | phase1_step | ff_low_vdd narrow=0 | wide | 74.06 mV | no limit | reported | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | phase1_step | ff_low_vdd narrow=1 | narrow | 97.07 mV | no limit | reported | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | phase1_settle | ff_low_vdd narrow=0 | wide | 23.83 ns | no limit | reported | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | tone | phase1_settle | ff_low_vdd narrow=1 | narrow | 78.49 ns | no limit | reported | extracted core | ff_low_vdd_tone |
| ff, res and cap low, 1.62 V, 85 C | settle | settle | ff_low_vdd temp=85.0 | wide | 37.52 ns | at most 110 | met | extracted core | ff_low_vdd_settle |
| ff, res and cap low, 1.62 V, 85 C | settle | settle_falling | ff_low_vdd direction=-1 temp=85.0 | wide | 42.36 ns | at most 110 | met | extracted core | ff_low_vdd_settle |
| ff, res and cap low, 1.62 V, 85 C | settle | settle_narrow | ff_low_vdd direction=1 narrow=1 temp=85.0 | narrow | 142.55 ns | at most 440 | met | extracted core | ff_low_vdd_settle |
| ff, res and cap low, 1.62 V, 85 C | settle | settle_narrow | ff_low_vdd direction=-1 narrow=1 temp=85.0 | narrow | 114.88 ns | at most 440 | met | extracted core | ff_low_vdd_settle |
| ff, res and cap low, 1.62 V, 85 C | opamp_ac | opamp_dc_gain | ff_low_vdd narrow=0 temp=85.0 | wide | 74.772 dB | at least 66 | met | extracted core | ff_low_vdd_opamp_ac |
| ff, res and cap low, 1.62 V, 85 C | opamp_ac | opamp_dc_gain | ff_low_vdd narrow=1 temp=85.0 | narrow | 76.335 dB | at least 66 | met | extracted core | ff_low_vdd_opamp_ac |
| ff, res and cap low, 1.62 V, 85 C | opamp_ac | opamp_pm | ff_low_vdd narrow=0 temp=85.0 | wide | 63.33 deg | at least 55 | met | extracted core | ff_low_vdd_opamp_ac |
| ff, res and cap low, 1.62 V, 85 C | opamp_ac | opamp_pm | ff_low_vdd narrow=1 temp=85.0 | narrow | 64.276 deg | at least 55 | met | extracted core | ff_low_vdd_opamp_ac |
| ff, res and cap low, 1.62 V, 85 C | opamp_ac | tail_headroom | ff_low_vdd narrow=0 temp=85.0 | wide | 0.3582 V | at least 0.15 | met | extracted core | ff_low_vdd_opamp_ac |
| ff, res and cap low, 1.62 V, 85 C | opamp_ac | tail_headroom | ff_low_vdd narrow=1 temp=85.0 | narrow | 0.4581 V | at least 0.15 | met | extracted core | ff_low_vdd_opamp_ac |
| ff, res and cap low, 1.62 V, 85 C | opamp_ac | opamp_well_forward | ff_low_vdd narrow=0 temp=85.0 | wide | 0.0 V | at most 0.2 | met | extracted core | ff_low_vdd_opamp_ac |
| ff, res and cap low, 1.62 V, 85 C | opamp_ac | opamp_well_forward | ff_low_vdd narrow=1 temp=85.0 | narrow | 0.0 V | at most 0.2 | met | extracted core | ff_low_vdd_opamp_ac |
| ff, res and cap low, 1.62 V, 85 C | trim | bias_trim | ff_low_vdd temp=27 vdd=1.62 | both | 3.228 % | at most 5 | met | extracted core | ff_low_vdd_trim |
| ff, res and cap low, 1.62 V, 85 C | trim | bias_spread | ff_low_vdd temp=27 vdd=1.62 | both | 17.973 % | no limit | reported | extracted core | ff_low_vdd_trim |
| ff, res and cap low, 1.62 V, 85 C | trim | bias_drift | ff_low_vdd temp=27 vdd=1.62 | both | -17.323 % | no limit | reported | extracted core | ff_low_vdd_trim |
| ff, res and cap low, 1.62 V, 85 C | startup | startup | ff_low_vdd narrow=0 | wide | 0.47 us | at most 10 | met | extracted core | ff_low_vdd_startup |
| ff, res and cap low, 1.62 V, 85 C | startup | startup | ff_low_vdd narrow=1 | narrow | 0.79 us | at most 10 | met | extracted core | ff_low_vdd_startup |
| ff, res and cap low, 1.62 V, 85 C | vref | vref_phase_end | ff_low_vdd narrow=0 | wide | 0.3268 mV | at most 1 | met | extracted core | ff_low_vdd_vref |
| ff, res and cap low, 1.62 V, 85 C | vref | vref_phase_end | ff_low_vdd narrow=1 | narrow | 0.0489 mV | at most 1 | met | extracted core | ff_low_vdd_vref |
| ff, res and cap low, 1.62 V, 85 C | vref | vref_recovery | ff_low_vdd narrow=0 | wide | 57.143 ns | no limit | reported | extracted core | ff_low_vdd_vref |
| ff, res and cap low, 1.62 V, 85 C | vref | vref_recovery | ff_low_vdd narrow=1 | narrow | 94.92 ns | no limit | reported | extracted core | ff_low_vdd_vref |
| ff, res and cap low, 1.62 V, 85 C | vref | vref_supply | ff_low_vdd narrow=0 | wide | 0.5001 mV | no limit | reported | extracted core | ff_low_vdd_vref |
| ff, res and cap low, 1.62 V, 85 C | vref | vref_supply | ff_low_vdd narrow=1 | narrow | 0.4956 mV | no limit | reported | extracted core | ff_low_vdd_vref |
| ff, res and cap low, 1.62 V, 85 C | vref | vrefa_supply | ff_low_vdd narrow=0 | wide | 0.4957 mV | no limit | reported | extracted core | ff_low_vdd_vref |
| ff, res and cap low, 1.62 V, 85 C | vref | vrefa_supply | ff_low_vdd narrow=1 | narrow | 0.4956 mV | no limit | reported | extracted core | ff_low_vdd_vref |

## Passives against transistors

| Crossing | Bench | Row | Where | Mode | Figure | Limit | Standing | Circuit | Run |
|---|---|---|---|---|---|---|---|---|---|
| ff fets, res and cap high, 1.98 V, 85 C | tone | gain_fc | ff_rc_high narrow=0 | wide | -3.0265 dB | at least -3.4, at most -2.6 | met | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | gain_fc | ff_rc_high narrow=1 | narrow | -3.0288 dB | at least -3.4, at most -2.6 | met | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | power_wide | ff_rc_high narrow=0 | wide | 1.067938542 mW | at most 2.5 | met | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | power_narrow | ff_rc_high narrow=1 | narrow | 0.330970464 mW | at most 0.7 | met | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | switch_stress | ff_rc_high narrow=0 | wide | 2.0053 V | at most 1.98 | missed | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | switch_stress | ff_rc_high narrow=1 | narrow | 2.0016 V | at most 1.98 | missed | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | switch_forward | ff_rc_high narrow=0 | wide | 0.1161 V | at most 0.2 | met | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | switch_forward | ff_rc_high narrow=1 | narrow | 0.1161 V | at most 0.2 | met | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | clock_peak | ff_rc_high narrow=0 | wide | 100.821 % | no limit | reported | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | clock_peak | ff_rc_high narrow=1 | narrow | 100.821 % | no limit | reported | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | phase1_step | ff_rc_high narrow=0 | wide | 101.09 mV | no limit | reported | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | phase1_step | ff_rc_high narrow=1 | narrow | 123.38 mV | no limit | reported | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | phase1_settle | ff_rc_high narrow=0 | wide | 36.88 ns | no limit | reported | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | tone | phase1_settle | ff_rc_high narrow=1 | narrow | 122.96 ns | no limit | reported | extracted core | ff_rc_high_tone |
| ff fets, res and cap high, 1.98 V, 85 C | settle | settle | ff_rc_high temp=85.0 | wide | 66.62 ns | at most 110 | met | extracted core | ff_rc_high_settle |
| ff fets, res and cap high, 1.98 V, 85 C | settle | settle_falling | ff_rc_high direction=-1 temp=85.0 | wide | 62.85 ns | at most 110 | met | extracted core | ff_rc_high_settle |
| ff fets, res and cap high, 1.98 V, 85 C | settle | settle_narrow | ff_rc_high direction=1 narrow=1 temp=85.0 | narrow | 187.44 ns | at most 440 | met | extracted core | ff_rc_high_settle |
| ff fets, res and cap high, 1.98 V, 85 C | settle | settle_narrow | ff_rc_high direction=-1 narrow=1 temp=85.0 | narrow | 180.19 ns | at most 440 | met | extracted core | ff_rc_high_settle |
| ff fets, res and cap high, 1.98 V, 85 C | opamp_ac | opamp_dc_gain | ff_rc_high narrow=0 temp=85.0 | wide | 75.684 dB | at least 66 | met | extracted core | ff_rc_high_opamp_ac |
| ff fets, res and cap high, 1.98 V, 85 C | opamp_ac | opamp_dc_gain | ff_rc_high narrow=1 temp=85.0 | narrow | 76.303 dB | at least 66 | met | extracted core | ff_rc_high_opamp_ac |
| ff fets, res and cap high, 1.98 V, 85 C | opamp_ac | opamp_pm | ff_rc_high narrow=0 temp=85.0 | wide | 70.313 deg | at least 55 | met | extracted core | ff_rc_high_opamp_ac |
| ff fets, res and cap high, 1.98 V, 85 C | opamp_ac | opamp_pm | ff_rc_high narrow=1 temp=85.0 | narrow | 71.019 deg | at least 55 | met | extracted core | ff_rc_high_opamp_ac |
| ff fets, res and cap high, 1.98 V, 85 C | opamp_ac | tail_headroom | ff_rc_high narrow=0 temp=85.0 | wide | 0.744 V | at least 0.15 | met | extracted core | ff_rc_high_opamp_ac |
| ff fets, res and cap high, 1.98 V, 85 C | opamp_ac | tail_headroom | ff_rc_high narrow=1 temp=85.0 | narrow | 0.8411 V | at least 0.15 | met | extracted core | ff_rc_high_opamp_ac |
| ff fets, res and cap high, 1.98 V, 85 C | opamp_ac | opamp_well_forward | ff_rc_high narrow=0 temp=85.0 | wide | 0.0 V | at most 0.2 | met | extracted core | ff_rc_high_opamp_ac |
| ff fets, res and cap high, 1.98 V, 85 C | opamp_ac | opamp_well_forward | ff_rc_high narrow=1 temp=85.0 | narrow | 0.0 V | at most 0.2 | met | extracted core | ff_rc_high_opamp_ac |
| ff fets, res and cap high, 1.98 V, 85 C | trim | bias_trim | ff_rc_high temp=27 vdd=1.98 | both | 0.697 % | at most 5 | met | extracted core | ff_rc_high_trim |
| ff fets, res and cap high, 1.98 V, 85 C | trim | bias_spread | ff_rc_high temp=27 vdd=1.98 | both | -12.282 % | no limit | reported | extracted core | ff_rc_high_trim |
| ff fets, res and cap high, 1.98 V, 85 C | trim | bias_drift | ff_rc_high temp=27 vdd=1.98 | both | -16.485 % | no limit | reported | extracted core | ff_rc_high_trim |
| ff fets, res and cap high, 1.98 V, 85 C | startup | startup | ff_rc_high narrow=0 | wide | 0.0 us | at most 10 | met | extracted core | ff_rc_high_startup |
| ff fets, res and cap high, 1.98 V, 85 C | startup | startup | ff_rc_high narrow=1 | narrow | 0.0 us | at most 10 | met | extracted core | ff_rc_high_startup |
| ff fets, res and cap high, 1.98 V, 85 C | vref | vref_phase_end | ff_rc_high narrow=0 | wide | 0.2626 mV | at most 1 | met | extracted core | ff_rc_high_vref |
| ff fets, res and cap high, 1.98 V, 85 C | vref | vref_phase_end | ff_rc_high narrow=1 | narrow | 0.187 mV | at most 1 | met | extracted core | ff_rc_high_vref |
| ff fets, res and cap high, 1.98 V, 85 C | vref | vref_recovery | ff_rc_high narrow=0 | wide | 81.803 ns | no limit | reported | extracted core | ff_rc_high_vref |
| ff fets, res and cap high, 1.98 V, 85 C | vref | vref_recovery | ff_rc_high narrow=1 | narrow | 146.35 ns | no limit | reported | extracted core | ff_rc_high_vref |
| ff fets, res and cap high, 1.98 V, 85 C | vref | vref_supply | ff_rc_high narrow=0 | wide | 0.4073 mV | no limit | reported | extracted core | ff_rc_high_vref |
| ff fets, res and cap high, 1.98 V, 85 C | vref | vref_supply | ff_rc_high narrow=1 | narrow | 0.4056 mV | no limit | reported | extracted core | ff_rc_high_vref |
| ff fets, res and cap high, 1.98 V, 85 C | vref | vrefa_supply | ff_rc_high narrow=0 | wide | 0.406 mV | no limit | reported | extracted core | ff_rc_high_vref |
| ff fets, res and cap high, 1.98 V, 85 C | vref | vrefa_supply | ff_rc_high narrow=1 | narrow | 0.4056 mV | no limit | reported | extracted core | ff_rc_high_vref |
| ss fets, res and cap low, 1.62 V, -40 C | tone | gain_fc | ss_rc_low narrow=0 | wide | -3.0239 dB | at least -3.4, at most -2.6 | met | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | gain_fc | ss_rc_low narrow=1 | narrow | -3.0288 dB | at least -3.4, at most -2.6 | met | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | power_wide | ss_rc_low narrow=0 | wide | 0.825287616 mW | at most 2.5 | met | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | power_narrow | ss_rc_low narrow=1 | narrow | 0.256918392 mW | at most 0.7 | met | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | switch_stress | ss_rc_low narrow=0 | wide | 1.6665 V | at most 1.98 | met | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | switch_stress | ss_rc_low narrow=1 | narrow | 1.6666 V | at most 1.98 | met | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | switch_forward | ss_rc_low narrow=0 | wide | 0.1061 V | at most 0.2 | met | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | switch_forward | ss_rc_low narrow=1 | narrow | 0.1062 V | at most 0.2 | met | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | clock_peak | ss_rc_low narrow=0 | wide | 101.677 % | no limit | reported | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | clock_peak | ss_rc_low narrow=1 | narrow | 101.678 % | no limit | reported | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | phase1_step | ss_rc_low narrow=0 | wide | 76.8 mV | no limit | reported | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | phase1_step | ss_rc_low narrow=1 | narrow | 97.77 mV | no limit | reported | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | phase1_settle | ss_rc_low narrow=0 | wide | 25.11 ns | no limit | reported | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | tone | phase1_settle | ss_rc_low narrow=1 | narrow | 84.79 ns | no limit | reported | extracted core | ss_rc_low_tone |
| ss fets, res and cap low, 1.62 V, -40 C | settle | settle | ss_rc_low temp=-40.0 | wide | 36.73 ns | at most 110 | met | extracted core | ss_rc_low_settle |
| ss fets, res and cap low, 1.62 V, -40 C | settle | settle_falling | ss_rc_low direction=-1 temp=-40.0 | wide | 42.82 ns | at most 110 | met | extracted core | ss_rc_low_settle |
| ss fets, res and cap low, 1.62 V, -40 C | settle | settle_narrow | ss_rc_low direction=1 narrow=1 temp=-40.0 | narrow | 178.32 ns | at most 440 | met | extracted core | ss_rc_low_settle |
| ss fets, res and cap low, 1.62 V, -40 C | settle | settle_narrow | ss_rc_low direction=-1 narrow=1 temp=-40.0 | narrow | 118.95 ns | at most 440 | met | extracted core | ss_rc_low_settle |
| ss fets, res and cap low, 1.62 V, -40 C | opamp_ac | opamp_dc_gain | ss_rc_low narrow=0 temp=-40.0 | wide | 80.076 dB | at least 66 | met | extracted core | ss_rc_low_opamp_ac |
| ss fets, res and cap low, 1.62 V, -40 C | opamp_ac | opamp_dc_gain | ss_rc_low narrow=1 temp=-40.0 | narrow | 79.84 dB | at least 66 | met | extracted core | ss_rc_low_opamp_ac |
| ss fets, res and cap low, 1.62 V, -40 C | opamp_ac | opamp_pm | ss_rc_low narrow=0 temp=-40.0 | wide | 61.296 deg | at least 55 | met | extracted core | ss_rc_low_opamp_ac |
| ss fets, res and cap low, 1.62 V, -40 C | opamp_ac | opamp_pm | ss_rc_low narrow=1 temp=-40.0 | narrow | 62.162 deg | at least 55 | met | extracted core | ss_rc_low_opamp_ac |
| ss fets, res and cap low, 1.62 V, -40 C | opamp_ac | tail_headroom | ss_rc_low narrow=0 temp=-40.0 | wide | 0.2306 V | at least 0.15 | met | extracted core | ss_rc_low_opamp_ac |
| ss fets, res and cap low, 1.62 V, -40 C | opamp_ac | tail_headroom | ss_rc_low narrow=1 temp=-40.0 | narrow | 0.2995 V | at least 0.15 | met | extracted core | ss_rc_low_opamp_ac |
| ss fets, res and cap low, 1.62 V, -40 C | opamp_ac | opamp_well_forward | ss_rc_low narrow=0 temp=-40.0 | wide | 0.0 V | at most 0.2 | met | extracted core | ss_rc_low_opamp_ac |
| ss fets, res and cap low, 1.62 V, -40 C | opamp_ac | opamp_well_forward | ss_rc_low narrow=1 temp=-40.0 | narrow | 0.0 V | at most 0.2 | met | extracted core | ss_rc_low_opamp_ac |
| ss fets, res and cap low, 1.62 V, -40 C | trim | bias_trim | ss_rc_low temp=27 vdd=1.62 | both | 1.776 % | at most 5 | met | extracted core | ss_rc_low_trim |
| ss fets, res and cap low, 1.62 V, -40 C | trim | bias_spread | ss_rc_low temp=27 vdd=1.62 | both | 19.779 % | no limit | reported | extracted core | ss_rc_low_trim |
| ss fets, res and cap low, 1.62 V, -40 C | trim | bias_drift | ss_rc_low temp=27 vdd=1.62 | both | -17.402 % | no limit | reported | extracted core | ss_rc_low_trim |
| ss fets, res and cap low, 1.62 V, -40 C | startup | startup | ss_rc_low narrow=0 | wide | 2.948 us | at most 10 | met | extracted core | ss_rc_low_startup |
| ss fets, res and cap low, 1.62 V, -40 C | startup | startup | ss_rc_low narrow=1 | narrow | 3.227 us | at most 10 | met | extracted core | ss_rc_low_startup |
| ss fets, res and cap low, 1.62 V, -40 C | vref | vref_phase_end | ss_rc_low narrow=0 | wide | 0.363 mV | at most 1 | met | extracted core | ss_rc_low_vref |
| ss fets, res and cap low, 1.62 V, -40 C | vref | vref_phase_end | ss_rc_low narrow=1 | narrow | 0.0476 mV | at most 1 | met | extracted core | ss_rc_low_vref |
| ss fets, res and cap low, 1.62 V, -40 C | vref | vref_recovery | ss_rc_low narrow=0 | wide | 60.602 ns | no limit | reported | extracted core | ss_rc_low_vref |
| ss fets, res and cap low, 1.62 V, -40 C | vref | vref_recovery | ss_rc_low narrow=1 | narrow | 100.3 ns | no limit | reported | extracted core | ss_rc_low_vref |
| ss fets, res and cap low, 1.62 V, -40 C | vref | vref_supply | ss_rc_low narrow=0 | wide | 0.5053 mV | no limit | reported | extracted core | ss_rc_low_vref |
| ss fets, res and cap low, 1.62 V, -40 C | vref | vref_supply | ss_rc_low narrow=1 | narrow | 0.4999 mV | no limit | reported | extracted core | ss_rc_low_vref |
| ss fets, res and cap low, 1.62 V, -40 C | vref | vrefa_supply | ss_rc_low narrow=0 | wide | 0.5001 mV | no limit | reported | extracted core | ss_rc_low_vref |
| ss fets, res and cap low, 1.62 V, -40 C | vref | vrefa_supply | ss_rc_low narrow=1 | narrow | 0.4999 mV | no limit | reported | extracted core | ss_rc_low_vref |

## Supply ramps

| Crossing | Bench | Row | Where | Mode | Figure | Limit | Standing | Circuit | Run |
|---|---|---|---|---|---|---|---|---|---|
| ss, res and cap high, 1.62 V, -40 C, 100 ns ramp | startup | startup | ss narrow=0 ramp=1e-07 | wide | 4.055 us | at most 10 | met | extracted core | ss_ramp_100ns |
| ss, res and cap high, 1.62 V, -40 C, 100 ns ramp | startup | startup | ss narrow=1 ramp=1e-07 | narrow | 4.377 us | at most 10 | met | extracted core | ss_ramp_100ns |
| ss, res and cap high, 1.62 V, -40 C, 1 ms ramp | startup | startup | ss narrow=0 ramp=0.001 | wide | 0.0 us | at most 10 | met | extracted core | ss_ramp_1ms |
| ss, res and cap high, 1.62 V, -40 C, 1 ms ramp | startup | startup | ss narrow=1 ramp=0.001 | narrow | 0.0 us | at most 10 | met | extracted core | ss_ramp_1ms |
| ff, res and cap low, 1.98 V, 85 C, 100 ns ramp | startup | startup | ff narrow=0 ramp=1e-07 | wide | 2.752 us | at most 10 | met | extracted core | ff_ramp_100ns |
| ff, res and cap low, 1.98 V, 85 C, 100 ns ramp | startup | startup | ff narrow=1 ramp=1e-07 | narrow | 3.078 us | at most 10 | met | extracted core | ff_ramp_100ns |
| ff, res and cap low, 1.98 V, 85 C, 1 ms ramp | startup | startup | ff narrow=0 ramp=0.001 | wide | 0.0 us | at most 10 | met | extracted core | ff_ramp_1ms |
| ff, res and cap low, 1.98 V, 85 C, 1 ms ramp | startup | startup | ff narrow=1 ramp=0.001 | narrow | 0.0 us | at most 10 | met | extracted core | ff_ramp_1ms |

## Bond wires

| Crossing | Bench | Row | Where | Mode | Figure | Limit | Standing | Circuit | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C, bond wires | tone | gain_fc | tt bond=1.0 narrow=0 | wide | -3.0244 dB | at least -3.4, at most -2.6 | met | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | gain_fc | tt bond=1.0 narrow=1 | narrow | -3.0287 dB | at least -3.4, at most -2.6 | met | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | power_wide | tt bond=1.0 narrow=0 | wide | 0.95590732436 mW | at most 2.5 | met | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | power_narrow | tt bond=1.0 narrow=1 | narrow | 0.29607423187 mW | at most 0.7 | met | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | switch_stress | tt bond=1.0 narrow=0 | wide | 1.8443 V | at most 1.98 | met | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | switch_stress | tt bond=1.0 narrow=1 | narrow | 1.8437 V | at most 1.98 | met | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | switch_forward | tt bond=1.0 narrow=0 | wide | 0.1188 V | at most 0.2 | met | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | switch_forward | tt bond=1.0 narrow=1 | narrow | 0.1178 V | at most 0.2 | met | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | clock_peak | tt bond=1.0 narrow=0 | wide | 101.028 % | no limit | reported | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | clock_peak | tt bond=1.0 narrow=1 | narrow | 101.067 % | no limit | reported | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | phase1_step | tt bond=1.0 narrow=0 | wide | 89.86 mV | no limit | reported | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | phase1_step | tt bond=1.0 narrow=1 | narrow | 110.6 mV | no limit | reported | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | phase1_settle | tt bond=1.0 narrow=0 | wide | 30.89 ns | no limit | reported | extracted core | tt_bond |
| tt, 1.8 V, 27 C, bond wires | tone | phase1_settle | tt bond=1.0 narrow=1 | narrow | 101.87 ns | no limit | reported | extracted core | tt_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | gain_fc | ss bond=1.0 narrow=0 | wide | -3.0241 dB | at least -3.4, at most -2.6 | met | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | gain_fc | ss bond=1.0 narrow=1 | narrow | -3.0268 dB | at least -3.4, at most -2.6 | met | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | power_wide | ss bond=1.0 narrow=0 | wide | 0.59586531822 mW | at most 2.5 | met | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | power_narrow | ss bond=1.0 narrow=1 | narrow | 0.18523756605 mW | at most 0.7 | met | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | switch_stress | ss bond=1.0 narrow=0 | wide | 1.6779 V | at most 1.98 | met | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | switch_stress | ss bond=1.0 narrow=1 | narrow | 1.6748 V | at most 1.98 | met | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | switch_forward | ss bond=1.0 narrow=0 | wide | 0.1071 V | at most 0.2 | met | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | switch_forward | ss bond=1.0 narrow=1 | narrow | 0.1085 V | at most 0.2 | met | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | clock_peak | ss bond=1.0 narrow=0 | wide | 101.642 % | no limit | reported | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | clock_peak | ss bond=1.0 narrow=1 | narrow | 101.625 % | no limit | reported | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | phase1_step | ss bond=1.0 narrow=0 | wide | 96.79 mV | no limit | reported | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | phase1_step | ss bond=1.0 narrow=1 | narrow | 118.8 mV | no limit | reported | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | phase1_settle | ss bond=1.0 narrow=0 | wide | 36.81 ns | no limit | reported | extracted core | ss_bond |
| ss, res and cap high, 1.62 V, -40 C, bond wires | tone | phase1_settle | ss bond=1.0 narrow=1 | narrow | 135.07 ns | no limit | reported | extracted core | ss_bond |

## Mismatch

| Crossing | Bench | Row | Where | Mode | Figure | Limit | Standing | Circuit | Run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C, mismatch | tone | gain_fc_mismatch | tt narrow=0.0 sample 1 | wide | -3.019 dB | at least -3.4, at most -2.6 | met | extracted core | tt_tone_mismatch |
| tt, 1.8 V, 27 C, mismatch | tone | gain_fc_mismatch | tt narrow=0.0 sample 2 | wide | -3.0251 dB | at least -3.4, at most -2.6 | met | extracted core | tt_tone_mismatch |
| tt, 1.8 V, 27 C, mismatch | tone | gain_fc_mismatch | tt narrow=0.0 sample 3 | wide | -3.0244 dB | at least -3.4, at most -2.6 | met | extracted core | tt_tone_mismatch |
| tt, 1.8 V, 27 C, mismatch | tone | gain_fc_mismatch | tt narrow=0.0 sample 4 | wide | -3.0255 dB | at least -3.4, at most -2.6 | met | extracted core | tt_tone_mismatch |
| tt, 1.8 V, 27 C, mismatch | tone | gain_fc_mismatch | tt narrow=0.0 sample 5 | wide | -3.0168 dB | at least -3.4, at most -2.6 | met | extracted core | tt_tone_mismatch |
| tt, 1.8 V, 27 C, mismatch | tone | gain_fc_mismatch | tt narrow=0.0 sample 6 | wide | -3.0222 dB | at least -3.4, at most -2.6 | met | extracted core | tt_tone_mismatch |
| tt, 1.8 V, 27 C, mismatch | trim | trim_mismatch | tt temp=27 vdd=1.62 sample 1 | both | 3.047 % | at most 5 | met | extracted core | tt_trim_mismatch |
| tt, 1.8 V, 27 C, mismatch | trim | trim_mismatch | tt temp=27 vdd=1.62 sample 2 | both | 4.328 % | at most 5 | met | extracted core | tt_trim_mismatch |
| tt, 1.8 V, 27 C, mismatch | trim | trim_mismatch | tt temp=27 vdd=1.62 sample 3 | both | 1.333 % | at most 5 | met | extracted core | tt_trim_mismatch |
| tt, 1.8 V, 27 C, mismatch | trim | trim_mismatch | tt temp=27 vdd=1.62 sample 4 | both | 3.615 % | at most 5 | met | extracted core | tt_trim_mismatch |
| tt, 1.8 V, 27 C, mismatch | trim | trim_mismatch | tt temp=27 vdd=1.98 sample 1 | both | 1.186 % | at most 5 | met | extracted core | tt_trim_mismatch |
| tt, 1.8 V, 27 C, mismatch | trim | trim_mismatch | tt temp=27 vdd=1.98 sample 2 | both | 1.022 % | at most 5 | met | extracted core | tt_trim_mismatch |
| tt, 1.8 V, 27 C, mismatch | trim | trim_mismatch | tt temp=27 vdd=1.98 sample 3 | both | 3.17 % | at most 5 | met | extracted core | tt_trim_mismatch |
| tt, 1.8 V, 27 C, mismatch | trim | trim_mismatch | tt temp=27 vdd=1.98 sample 4 | both | 0.998 % | at most 5 | met | extracted core | tt_trim_mismatch |
| ff, res and cap low, 1.98 V, 85 C, mismatch | trim | trim_mismatch | ff temp=27 vdd=1.62 sample 1 | both | 1.095 % | at most 5 | met | extracted core | ff_trim_mismatch |
| ff, res and cap low, 1.98 V, 85 C, mismatch | trim | trim_mismatch | ff temp=27 vdd=1.62 sample 2 | both | 2.316 % | at most 5 | met | extracted core | ff_trim_mismatch |
| ff, res and cap low, 1.98 V, 85 C, mismatch | trim | trim_mismatch | ff temp=27 vdd=1.62 sample 3 | both | 3.198 % | at most 5 | met | extracted core | ff_trim_mismatch |
| ff, res and cap low, 1.98 V, 85 C, mismatch | trim | trim_mismatch | ff temp=27 vdd=1.62 sample 4 | both | 2.088 % | at most 5 | met | extracted core | ff_trim_mismatch |
| ff, res and cap low, 1.98 V, 85 C, mismatch | trim | trim_mismatch | ff temp=27 vdd=1.98 sample 1 | both | 3.172 % | at most 5 | met | extracted core | ff_trim_mismatch |
| ff, res and cap low, 1.98 V, 85 C, mismatch | trim | trim_mismatch | ff temp=27 vdd=1.98 sample 2 | both | 2.209 % | at most 5 | met | extracted core | ff_trim_mismatch |
| ff, res and cap low, 1.98 V, 85 C, mismatch | trim | trim_mismatch | ff temp=27 vdd=1.98 sample 3 | both | 1.18 % | at most 5 | met | extracted core | ff_trim_mismatch |
| ff, res and cap low, 1.98 V, 85 C, mismatch | trim | trim_mismatch | ff temp=27 vdd=1.98 sample 4 | both | 2.54 % | at most 5 | met | extracted core | ff_trim_mismatch |

## Switch on-resistance

| Crossing | Bench | Row | Where | Mode | Figure | Limit | Standing | Circuit | Run |
|---|---|---|---|---|---|---|---|---|---|
| ss, res and cap high, 1.62 V, 85 C | switches | ron_bootsw_max_kohm | bootstrapped switch, worst from 0.25 to 0.95 V | either | 0.598463 kohm | at most 2 | within budget | schematic | ss_hot_switches |
| ss, res and cap high, 1.62 V, 85 C | switches | ron_tgate_max_kohm | transmission gate, worst from 0.25 to 0.95 V | either | 6.2681 kohm | no limit | reported | schematic | ss_hot_switches |
| ss, res and cap high, 1.62 V, 85 C | switches | ron_tgate_vcm_kohm | transmission gate at 0.6 V | either | 0.912393 kohm | at most 2 | within budget | schematic | ss_hot_switches |
| ss, res and cap high, 1.62 V, 85 C | switches | ron_nsw_vss_kohm | summing-node nfet at 0 V | either | 0.576217 kohm | at most 2 | within budget | schematic | ss_hot_switches |
| ff, res and cap low, 1.62 V, 85 C | switches | ron_bootsw_max_kohm | bootstrapped switch, worst from 0.25 to 0.95 V | either | 0.478766 kohm | at most 2 | within budget | schematic | ff_low_vdd_switches |
| ff, res and cap low, 1.62 V, 85 C | switches | ron_tgate_max_kohm | transmission gate, worst from 0.25 to 0.95 V | either | 1.87779 kohm | no limit | reported | schematic | ff_low_vdd_switches |
| ff, res and cap low, 1.62 V, 85 C | switches | ron_tgate_vcm_kohm | transmission gate at 0.6 V | either | 0.600751 kohm | at most 2 | within budget | schematic | ff_low_vdd_switches |
| ff, res and cap low, 1.62 V, 85 C | switches | ron_nsw_vss_kohm | summing-node nfet at 0 V | either | 0.454952 kohm | at most 2 | within budget | schematic | ff_low_vdd_switches |
| ff fets, res and cap high, 1.98 V, 85 C | switches | ron_bootsw_max_kohm | bootstrapped switch, worst from 0.25 to 0.95 V | either | 0.398516 kohm | at most 2 | within budget | schematic | ff_rc_high_switches |
| ff fets, res and cap high, 1.98 V, 85 C | switches | ron_tgate_max_kohm | transmission gate, worst from 0.25 to 0.95 V | either | 0.488639 kohm | no limit | reported | schematic | ff_rc_high_switches |
| ff fets, res and cap high, 1.98 V, 85 C | switches | ron_tgate_vcm_kohm | transmission gate at 0.6 V | either | 0.294717 kohm | at most 2 | within budget | schematic | ff_rc_high_switches |
| ff fets, res and cap high, 1.98 V, 85 C | switches | ron_nsw_vss_kohm | summing-node nfet at 0 V | either | 0.382426 kohm | at most 2 | within budget | schematic | ff_rc_high_switches |
| ss fets, res and cap low, 1.62 V, -40 C | switches | ron_bootsw_max_kohm | bootstrapped switch, worst from 0.25 to 0.95 V | either | 0.415469 kohm | at most 2 | within budget | schematic | ss_rc_low_switches |
| ss fets, res and cap low, 1.62 V, -40 C | switches | ron_tgate_max_kohm | transmission gate, worst from 0.25 to 0.95 V | either | 221.105 kohm | no limit | reported | schematic | ss_rc_low_switches |
| ss fets, res and cap low, 1.62 V, -40 C | switches | ron_tgate_vcm_kohm | transmission gate at 0.6 V | either | 0.908979 kohm | at most 2 | within budget | schematic | ss_rc_low_switches |
| ss fets, res and cap low, 1.62 V, -40 C | switches | ron_nsw_vss_kohm | summing-node nfet at 0 V | either | 0.389588 kohm | at most 2 | within budget | schematic | ss_rc_low_switches |

## Runs

| Run | Command | Wall time (s) | Outcome | Circuit, as signoff names it |
|---|---|---|---|---|
| ss_hot_tone | `signoff sim benches/crossings.toml tone --corner ss_hot --samples 0 -j 1 --out build/crossings/ss_hot_tone` | 667 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ss_hot_settle | `signoff sim benches/crossings.toml settle --corner ss_hot --at temp=85 --samples 0 -j 1 --out build/crossings/ss_hot_settle` | 452 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ss_hot_opamp_ac | `signoff sim benches/crossings.toml opamp_ac --corner ss_hot --at temp=85 --samples 0 -j 1 --out build/crossings/ss_hot_opamp_ac` | 9 | ran | Configured netlists |
| ss_hot_trim | `signoff sim benches/crossings.toml trim --corner ss_hot --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_hot_trim` | 13 | ran | Configured netlists |
| ss_hot_startup | `signoff sim benches/crossings.toml startup --corner ss_hot --samples 0 -j 1 --out build/crossings/ss_hot_startup` | 24 | ran | Configured netlists |
| ss_hot_vref | `signoff sim benches/crossings.toml vref --corner ss_hot --samples 0 -j 1 --out build/crossings/ss_hot_vref` | 269 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ss_hot_switches | `ngspice -b benches/switches.sp, run in build/crossings/ss_hot_switches` | 1 | ran | Schematic of bootsw, tgate, nsw |
| ff_low_vdd_tone | `signoff sim benches/crossings.toml tone --corner ff_low_vdd --samples 0 -j 1 --out build/crossings/ff_low_vdd_tone` | 664 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ff_low_vdd_settle | `signoff sim benches/crossings.toml settle --corner ff_low_vdd --at temp=85 --samples 0 -j 1 --out build/crossings/ff_low_vdd_settle` | 427 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ff_low_vdd_opamp_ac | `signoff sim benches/crossings.toml opamp_ac --corner ff_low_vdd --at temp=85 --samples 0 -j 1 --out build/crossings/ff_low_vdd_opamp_ac` | 9 | ran | Configured netlists |
| ff_low_vdd_trim | `signoff sim benches/crossings.toml trim --corner ff_low_vdd --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_low_vdd_trim` | 15 | ran | Configured netlists |
| ff_low_vdd_startup | `signoff sim benches/crossings.toml startup --corner ff_low_vdd --samples 0 -j 1 --out build/crossings/ff_low_vdd_startup` | 26 | ran | Configured netlists |
| ff_low_vdd_vref | `signoff sim benches/crossings.toml vref --corner ff_low_vdd --samples 0 -j 1 --out build/crossings/ff_low_vdd_vref` | 280 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ff_low_vdd_switches | `ngspice -b benches/switches.sp, run in build/crossings/ff_low_vdd_switches` | 1 | ran | Schematic of bootsw, tgate, nsw |
| ff_rc_high_tone | `signoff sim benches/crossings.toml tone --corner ff_rc_high --samples 0 -j 1 --out build/crossings/ff_rc_high_tone` | 631 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ff_rc_high_settle | `signoff sim benches/crossings.toml settle --corner ff_rc_high --at temp=85 --samples 0 -j 1 --out build/crossings/ff_rc_high_settle` | 448 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ff_rc_high_opamp_ac | `signoff sim benches/crossings.toml opamp_ac --corner ff_rc_high --at temp=85 --samples 0 -j 1 --out build/crossings/ff_rc_high_opamp_ac` | 7 | ran | Configured netlists |
| ff_rc_high_trim | `signoff sim benches/crossings.toml trim --corner ff_rc_high --at vdd=1.98 --samples 0 -j 1 --out build/crossings/ff_rc_high_trim` | 15 | ran | Configured netlists |
| ff_rc_high_startup | `signoff sim benches/crossings.toml startup --corner ff_rc_high --samples 0 -j 1 --out build/crossings/ff_rc_high_startup` | 23 | ran | Configured netlists |
| ff_rc_high_vref | `signoff sim benches/crossings.toml vref --corner ff_rc_high --samples 0 -j 1 --out build/crossings/ff_rc_high_vref` | 264 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ff_rc_high_switches | `ngspice -b benches/switches.sp, run in build/crossings/ff_rc_high_switches` | 1 | ran | Schematic of bootsw, tgate, nsw |
| ss_rc_low_tone | `signoff sim benches/crossings.toml tone --corner ss_rc_low --samples 0 -j 1 --out build/crossings/ss_rc_low_tone` | 666 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ss_rc_low_settle | `signoff sim benches/crossings.toml settle --corner ss_rc_low --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_rc_low_settle` | 468 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ss_rc_low_opamp_ac | `signoff sim benches/crossings.toml opamp_ac --corner ss_rc_low --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_rc_low_opamp_ac` | 8 | ran | Configured netlists |
| ss_rc_low_trim | `signoff sim benches/crossings.toml trim --corner ss_rc_low --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ss_rc_low_trim` | 14 | ran | Configured netlists |
| ss_rc_low_startup | `signoff sim benches/crossings.toml startup --corner ss_rc_low --samples 0 -j 1 --out build/crossings/ss_rc_low_startup` | 22 | ran | Configured netlists |
| ss_rc_low_vref | `signoff sim benches/crossings.toml vref --corner ss_rc_low --samples 0 -j 1 --out build/crossings/ss_rc_low_vref` | 276 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ss_rc_low_switches | `ngspice -b benches/switches.sp, run in build/crossings/ss_rc_low_switches` | 1 | ran | Schematic of bootsw, tgate, nsw |
| ss_ramp_100ns | `signoff sim benches/crossings.toml startup --corner ss --at ramp=1e-7 --samples 0 -j 1 --out build/crossings/ss_ramp_100ns` | 22 | ran | Configured netlists |
| ss_ramp_1ms | `signoff sim benches/crossings.toml startup --corner ss --at ramp=1e-3 --samples 0 -j 1 --out build/crossings/ss_ramp_1ms` | 20 | ran | Configured netlists |
| ff_ramp_100ns | `signoff sim benches/crossings.toml startup --corner ff --at ramp=1e-7 --samples 0 -j 1 --out build/crossings/ff_ramp_100ns` | 25 | ran | Configured netlists |
| ff_ramp_1ms | `signoff sim benches/crossings.toml startup --corner ff --at ramp=1e-3 --samples 0 -j 1 --out build/crossings/ff_ramp_1ms` | 23 | ran | Configured netlists |
| tt_bond | `signoff sim benches/crossings.toml tone --corner tt --at bond=1 --samples 0 -j 1 --out build/crossings/tt_bond` | 929 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| ss_bond | `signoff sim benches/crossings.toml tone --corner ss --at bond=1 --samples 0 -j 1 --out build/crossings/ss_bond` | 977 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| tt_tone_mismatch | `signoff sim benches/crossings.toml tone --corner tt --at narrow=0 --samples 6 -j 2 --out build/crossings/tt_tone_mismatch` | 1266 | ran | Schematic of clkgen, caps1, bootsw, tgate, nsw and 1 more |
| tt_trim_mismatch | `signoff sim benches/crossings.toml trim --corner tt --samples 4 -j 1 --out build/crossings/tt_trim_mismatch` | 110 | ran | Configured netlists |
| ff_trim_mismatch | `signoff sim benches/crossings.toml trim --corner ff --samples 4 -j 1 --out build/crossings/ff_trim_mismatch` | 113 | ran | Configured netlists |
