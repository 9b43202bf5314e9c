# Benches: interp and dcc minutes

**What failed.** CI's plan gives the interp bench 5 minutes a run and the dcc bench 3. On this
machine (8 cores at 2.0 GHz, load 8..12 from other runs) the interp bench took 19.5 and 20.8
minutes (tt, ss_hot; 800 MHz) and the dcc bench 13.1 and 13.0 minutes a sample.

**Where the minutes went.** Schematic, 800 MHz, 40 % input, the bench as it was (4a8584b):

| bench, part | minutes before, tt | after, tt | before: what it runs |
|---|---|---|---|
| interp, band and vctrl | 7.26 | 4.85 | 4 + 6 + 2 line points, 18 cycles each, each from its operating point |
| interp, sweep | 12.24 | 11.33 | 16 + 64 x 5 + 2 = 338 cycles at T/50 |
| dcc, comparator offset | ~2.5 | ~1.8 | 12 runs of 11 ns at 20 ps, first strobe at 4 ns |
| dcc, SAR trials | ~8.5 | ~9.3 | 9 x 12 cycles at T/250, 55..70 s each, each from its operating point |
| dcc, duty read | ~2.2 | 0 | the trimmed code again, 28 cycles at T/250 |

The dcc parts are from the times the trials' files were written; its trials did not change.

**Fix.**
- interp: the band search and the bracket run 8 cycles a point (Td reads up to 3 ps short
  there, enough to pick a band and a bracket), and a secant on log Td (first slope -0.35/V,
  vtest to the target at tt and ss_hot) replaces the six-point curve. The two settled points
  either side of the estimate (18 cycles, as before) set vctrl.
- interp: each code holds 4 cycles, not 5. The code changes 0.75 T after out's rise (out's phase
  at code 0 from the settled points, moving T/64 a code), so the read edge comes 3.25 T after
  the change and its pulse (48..64 %) ends before the next change. Before, changes sat on the
  input's grid, the read edge came 3..4 T after one, and the fifth cycle was the guard.
- dcc: the offset runs sit at their operating point until the first strobe, which now comes at
  0.5 ns (11 -> 7.5 ns a run); the trials keep theirs at 4 ns, so their decks are unchanged.
- dcc: the duty is read on the trimmed code's own trial, over the four cycles (8..12, T/250)
  whose means the SAR decided on; only code 0 at pol 1, never a trial, runs again.

**Runs.** Before: `signoff sim signoff/khutap.toml interp --corner C --at fin_mhz=800` and `dcc
--corner tt` (sample 1) on 4a8584b; ss_hot's dcc sample 1 from the same deck and header
(`build/bm/rerun.py`, the old script). After: the new scripts run again on each before-run's
header and netlists (`python3 build/bm/rerun.py SCRIPT RUN_FOLDER OUT`), so only the bench
differs. Minutes are wall-clock under the same load; the sweep's time points are 21440 before,
17845 after (tt).

| run | minutes before | after | figures before | after |
|---|---|---|---|---|
| interp tt 800 | 7.26 + 12.24 = 19.5 | 4.85 + 11.33 = 16.2 | dnl 0.1932, monotonic 1, spread 3.4692 %, vctrl 0.8028 | 0.1948, 1, 3.6388, 0.8021 |
| interp ss_hot 800 | 6.92 + 13.85 = 20.8 | 2.76 + 9.65 = 12.4 | dnl 0.1832, 1, 3.8492, 0.7261 | 0.1816, 1, 3.8941, 0.7250 |
| dcc tt sample 1 | 13.09 | 11.14 | code 27 pol 1, offset -0.049 mV, duty 50.094 % | 27, 1, -0.049, 50.120 |
| dcc ss_hot sample 1 | 12.98 | 10.26 | code 5 pol 0, offset 2.334 mV, duty 50.798 % | 5, 0, 2.334, 50.742 |

tt's band search took six coarse points with a first slope of -0.7/V; ss_hot's, with -0.35,
three. The SAR's nine trial means are the same to the printed 0.01 mV at both corners.

ff_cold, once, after (working tree of 13:00, whose dcc and dutydet are newer than 4a8584b):
`signoff sim signoff/khutap.toml dcc --corner ff_cold --samples 2 -j 1`, sample 1: 16.62
minutes, code 62 pol 1 (trial 7), offset -0.068 mV, duty 49.809 %; sample 2: 17.00 minutes,
code 93 pol 1, offset 0.908 mV, duty 49.759 %. `signoff sim
signoff/khutap.toml interp --corner ff_cold --at fin_mhz=400`: band 3 at 0.5463 V, band and
vctrl 10.03 minutes (8 coarse points of 20 ns), its sweep (8 + 64 x 4 + 2 cycles) had not ended when signoff stopped the bench at its 30
minutes: no figure. ff_cold at 400 MHz is the slowest case; the bench's minutes in
signoff/khutap.toml do not cover it on this machine under this load.

Failed on the way: the first ff_cold dcc run printed duty_trial = 8 for code 62 (trial 7): the
step printout's loop reused the trial's name. The duty was read on trial 7 (49.809 %; trial 8
reads 49.897 %); the name is now its own.

**Noise of the figures.** Each code's edge moves from cycle to cycle where out's edge nears a
tap's (code 7 at tt: duty 48.61 / 48.45 / 48.54 / 48.41 % over its last four cycles, ck0 itself
moving +-1 ps). The tt run before, read one cycle later (4 T after each change where that pulse
ends before the next): spread 3.6016 %, dnl 0.1932; the figure moves 0.13 % with the cycle read.
At ss_hot the same reading moves it 0.001 % and dnl 0.002 LSB. Td read on one cycle carries
~1 ps, so vctrl ~1 mV. The dcc duty read over four cycles carries div8's eight-cycle pattern
(ckout's cycle means 891.2..893.5 mV): 0.026 % at tt, 0.056 % at ss_hot against the 16 cycles
read before.

**Left.** Neither target is met here: 12..16 minutes for interp and 10..11 for dcc against 5
and 3. What is left is the measurement: the sweep's 64 x 4 cycles at T/50 (T/50 carries 0.26 %
of duty on ckout, bench-timestep-duty.md, so no coarser) and the SAR's nine 12-cycle trials
at T/250, whose means still move 1..1.4 mV between cycles 6..10 and 8..12 (a code is ~3 mV).
