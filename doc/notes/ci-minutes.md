# CI: 66 minutes against 60

**What failed.** CI's run at the landing of 75609e5 did not end within its 120 minutes: signoff's
spec took 5048 s (84 minutes), with faults and vcdl.toml still to run after it, one after the
other. The interp bench also read a new miss there (interp_dnl 0.585 LSB at ff_cold 400 MHz,
interp-dnl-ff-cold-400.md).

**Where the minutes went.** This machine (8 cores, Xeon at 2.6 GHz), `signoff sim` on dcc9850's
tree, one bench at a time beside a few others (load 4..7): dcc 3.1..3.3 minutes a sample at tt,
6.8..6.9 at ff_cold (every operating point through failed gmin stepping); interp 4.5 at tt 800,
12.8 at ff_cold 400; model 5.9 at tt 800, 11.7 at ff_cold 400; loop 17.3 at tt; line 3.5, a
mismatch sample 1.0; vcdl.toml 33.8 at -j 1 beside other runs. CI runs 77 bench jobs (24 dcc,
27 line, 6 interp, 6 model, 3 loop, 9 small, logic, flow), then the faults.

**Fixes.**
- Source stepping first where gmin stepping fails, probed once a deck (deck.op_options): dcc's
  trim deck (ff_cold 2.6x faster), the loop's held decks (ff_cold calibration 14.7 -> 8.6 minutes).
- dcc: vectors saved and plots freed as read (the trials slowed as memory grew), the offset
  search over +-20 mV at the same resolution (dcc-trim-minutes.md).
- interp: `.save` of the vectors the sweep reads (interp-bench-minutes.md).
- model: points on one operating point share a run; the probe's point is kept
  (model-block-minutes.md).
- vcdl.toml runs beside khutap.toml on one core (Makefile, signoff), not after it.
- The cosim smoke deck lost its `timeout 120`; it is bounded by its length.

**Runs.** `.ci/run` on a clean clone of 4cdbfb5, HOME empty, CI=true, nothing else on the
machine: exit 0, "CI wall time: 66 minutes"; SIGNOFF OPEN for both configurations (every miss on
signoff/pending), pytest 171 passed in 173 s.

| part | minutes | what sets it |
|---|---|---|
| build, RTL check, smoke deck, layout | 0.1 | |
| signoff spec, 77 jobs on 8 cores | 43.7 | CPU: dcc 24 x 3.2..5.0, line 3 x 3.3..6.7 and 24 x ~1, interp 3..9, model 4.8..11.2, loop 22.7 / 23.0 / 27.5 |
| signoff faults | 23.1 | the pump-mirror fault's model bench, one corner after another: tt 6, ss_hot 6, ff_cold 11 |
| vcdl.toml (beside) | 22.6 | three extracted line runs at -j 1 |
| pytest (beside) | 2.9 | |

**Left.** 66 against 60. The faults stage is a third of it, and its length is the model bench's
at each corner in turn; the model's block runs at ff_cold 400 MHz (11.2 minutes) are the
longest part (model_block_minutes). The spec stage is CPU-bound: its jobs ran 312 minutes in all (dcc 103, loop 73, line 42, model
41, interp 40, the rest 13; from the run folders' file times), 89 % of 8 cores over 43.7 minutes.
Next: the model bench's line deck at 400 MHz (the trims in a deck of rx, dcc and the line only,
~1.5 minutes), and the dcc trials' settling (dcc_trial_settling), which decides whether twelve
cycles a trial is the right count at all.

## 45 minutes (CI 1d9a0ca)

`.ci/run` on a clean clone of 1d9a0ca, HOME empty, CI=true, the machine to itself: exit 0, "CI
wall time: 45 minutes"; khutap.toml SIGNOFF OPEN (spec 32 of 43, every miss on signoff/pending;
faults 3 of 3), vcdl.toml SIGNOFF OPEN (lvs open; drc, pex and spec passed), pytest 173 passed.
CI's own run at the landing of d290451 had read 56 minutes (3357 s).

| part | minutes | what moved |
|---|---|---|
| signoff spec, 77 jobs | 31.6 (43.7) | loop 13.5 / 15.1 / 23.2 a corner (22.7 / 23.0 / 27.5): its calibration and settling run shorter; dcc 2.0..3.0 a sample (3.2..5.0); model 4.0..8.4 (4.8..11.2, 8a504d4's trims deck) |
| signoff faults | 13.9 (23.1) | the pump-mirror fault's model bench, a corner after another |

Job-minutes by their run folders' file times: dcc 60, loop 52, line 42, interp 41, model 33, the
rest 12; 240 in all (312). The loop's parts, tt / ss_hot / ff_cold: calibration 2.8 / 2.5 / 8.1,
settling run 4.0 / 6.4 / 4.3 (8.4 / 9.9 / 4.1 before), loop_cycles 281 / 482 / 302.
