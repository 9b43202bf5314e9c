# dcc: the trim took 4.3 minutes a sample at tt and 9.0..9.6 at ff_cold

**What failed.** CI runs the dcc bench 27 times. `signoff sim signoff/khutap.toml dcc --corner C
--samples 2 -j 2` on dcc9850 (schematic, load 4..9 on 8 cores): trim_minutes 4.33 and 4.35 at tt,
9.03 and 9.64 at ff_cold. The aim is 2.0 at tt and 2.5 at ff_cold.

**Cause.** `rusage` in copies of the trim deck (tt, sample 1):

| part | count | each |
|---|---|---|
| offset run: op, 7.5 ns at 20 ps | 12 | 730 time points, 4.5..5.5 s |
| trial: op, 12 cycles at T/250 | 9 | 3174 time points, 10954 iterations, 25..32 s |
| reset (re-parse) | 21 | 0.6 s |

Device evaluation is 70 % of a trial. Three things added to it:
- Every plot stayed in memory with all 3221 vectors (RSS 590 MB by trial 7), and the trials
  slowed as they went: 17, 19, 23, 26, 27, 29, 31 s at tt.
- The first transient after the deck loads ran 38..45 s, the same 12 cycles after a reset 29..30 s
  (exp/prof/R.sp, RS.sp). A reset is cheap; the trim keeps one before each run.
- At ff_cold every one of the 21 ops failed dynamic and true gmin stepping before source stepping.

**Fix (benches/dcc.py).**
- `.save` of the four vectors read, and `destroy all` once a run is read.
- deck.op_options probes the first op; where gmin stepping fails the deck gets
  `.options gminsteps=0`. It survives every reset: 21 source steppings, no gmin stepping, in each
  ff_cold trim.log.
- The offset search spans +-20 mV in 11 steps, not +-40 in 12. Its points are the old search's
  less its second (+-20 mV), so the figure is the same wherever the offset is within 20 mV; 0.5 %
  (the detector's limit) is 18.9 mV at 1.89 V, and an offset past 19 mV still stops the bench.

**Tried and dropped.**

| change | run | result |
|---|---|---|
| `alter` on DC sources, no reset | ab_new_tt1 beside ab_old_tt1 | 5.66 against 5.04 minutes; same figures |
| offset read at the first strobe (3.5 ns runs) | ofs/first_tt1, first_tt2 | 1.162 and -0.381 mV against -0.049 and 0.850 |
| trials in one transient, code changed by alter | st_tt1, st_tt2 | means move for 30+ cycles, below |

The one-transient form holds each code 32 cycles with the clock running, on the SAR paths of tt
samples 1 and 2. The 4-cycle mean, against the mean over cycles 28..32 of the same code:

| code (sample 1) | 0..4 | 4..8 | 8..12 | 16..20 | 24..28 |
|---|---|---|---|---|---|
| 128 after 0 at pol 0 | -143.7 mV | -221.9 | -181.6 | -102.2 | -30.7 |
| 64 after 128 | +95.5 | +78.7 | +55.0 | +23.3 | +5.7 |
| 72 after 80 | +24.8 | +20.4 | +14.8 | +6.7 | +1.6 |
| 73 after 74 | +2.2 | +2.9 | +2.8 | +1.5 | +0.3 |

A node with a time constant of about 40 cycles sets this, so no trial reaches 0.3 mV of a longer
hold in fewer cycles than the 12 it has now. The trials stay one op each.

**Runs** (schematic; minutes are wall-clock under the load given). exp/ runs are the bench
script run again on a signoff run's header and netlist, in build/runs_dcc.

| run | tt 1 | tt 2 | ff_cold 1 | ff_cold 2 |
|---|---|---|---|---|
| before, dcc9850, build/runs_dcc/base_tt, base_ff (load 4..9) | 4.33 | 4.35 | 9.03 | 9.64 |
| after, working tree, build/runs_dcc/new_tt, new_ff (load 6..8) | 4.03 | 4.04 | 3.64 | 3.47 |
| before, side by side with the next, exp/ab2_old_tt1 (load 8..10) | 5.54 | | | |
| after less the offset span, exp/ab2_rsd_tt1 (load 8..10) | 4.49 | | | |

Every printed figure is the same in all four samples: offset -0.049 / 0.850 / -0.068 / 0.908 mV,
code 72 / 27 / 91 / 60 at pol 1, duty 50.096 / 50.138 / 49.776 / 49.782 %, power and each trial's
mean to the printed 0.01 mV.

**Still open.**
- Not met at tt: 4.0 minutes against 2.0. The nine trials are 108 cycles at T/250 from their own
  ops, and nothing above shortens them with the same means.
- Not met at ff_cold: 3.5..3.6 against 2.5.
- The trial means at cycles 8..12 from an op are not settled either: code 0 at pol 0 reads -6.61 mV
  there and -1.67 mV at cycles 28..32 (sample 1), still moving 0.3 mV in four cycles. The slow
  node is not found yet (the held vstart on its 3.6 pF or the corrector's domain supplies). The SAR
  decides codes whose means are a few mV apart, so this sets how well the bench's code matches
  the hardware's, whose strobe comes every 64 cycles.
