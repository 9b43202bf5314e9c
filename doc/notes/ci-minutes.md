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

## CI 126550e: the extracted line on a slower machine

`.ci/run` on a clean clone of 126550e, empty HOME, CI=true, the machine to itself (8 cores, AMD
EPYC, about half the speed a core of 1d9a0ca's machine: the dcc bench's trim took 5.8 minutes a
sample here beside three other runs against 2.0..3.0 there). The spec stage ended after 118
minutes; the faults stage caught 3 of 3 in 2484 s; `.ci/run` exited 2 after 9340 s (khutap
SIGNOFF FAIL on the interp time-out alone; vcdl.toml SIGNOFF PASS; pytest 174 passed).

| part | minutes | what sets it |
|---|---|---|
| loop bench, tt / ss_hot / ff_cold | 54.1 / 48.0 / 86.0 | ff_cold: calibration 27.9, settling run 21.1 (370 cycles), model 14.2, line 12.4 |
| dcc bench, a sample | 7.0..13.2 | ff_cold the longest |
| interp bench | 9.1..15.6 a sweep; ff_cold 400 MHz past its 40 | |

The extracted line costs the whole deck ~1.5x: the calibration's code-0 point at ff_cold took
150 s on the extraction and 100 s with the schematic line in its place (ngspice on the deck alone,
the two side by side).

## CI 82073f5: the tap dummies loaded, the fingers merged, the calibration on the SAR's codes

`.ci/run` on a clean clone of 82073f5, empty HOME, CI=true, this machine (8 cores, AMD EPYC).
For its first 85 minutes `make lock-corners` ran beside it (three more ngspice), so its jobs
shared 8 cores with 11 processes until 00:52. Its spec stage's jobs, by their own timers:

| bench | minutes a job (CI 126550e) | what changed |
|---|---|---|
| loop tt / ss_hot / ff_cold | 69.7 / 62.0 / 84.2 (54.1 / 48.0 / 86.0) | calibration 6.6 / 6.0 / 13.4 (9.8 / 9.0 / 27.9): the SAR's own codes; settling run 24.5 / 27.5 / 29.8 (18.6 / 15.5 / 21.1) under the heavier load |
| dcc, a sample | 12.0..16.0 (7.0..13.2) | no change of method that shows under this load (10.6..11.0 at ff_cold beside seven runs, dcc-trim-op.md) |
| line tt / ss_hot / ff_cold | 12.2 / 9.5 / 18.3 (11 / 9 / 32.6) | the tap dummies' outputs loaded |
| line, a mismatch sample | 3.5..5.9 (2..8) | |
| interp tt / ss_hot / ff_cold 400 MHz | 13.7 / 12.1 / 17.5 (21 / 18 / past 40) | the sampler and the pfd as loads |
| interp tt / ss_hot / ff_cold 800 MHz | 8.5 / 8.5 / 12.8 (13 / 12 / 37) | |
| model, a run (block runs) | 13.2..19.8 (12..27) | one deck load less a held deck |

The tap dummies' bare outputs had doubled Newton's work at ff_cold in every deck with the taps
(tapdum-output-load.md); the line bench at ff_cold fell from 33 to 11 minutes alone. The dcc
bench's 24 samples, ~330 job-minutes here, are now the largest part: nine SAR trials of 12
cycles at T/250 each, with no cut found that keeps every trial's mean (dcc-trim-op.md).

The spec stage ended after 7012 s, 37 of 44 items passed; the one failure off signoff/pending
was the pending row of loop_duty_code37, now met (48.37 % at ff_cold), removed after the run.
The faults stage began at 01:25, three faults side by side. The pump-mirror fault's model runs
took 9.4..11.9 minutes each at tt and ss_hot, two at a time, with fewer processes than cores,
and read loop_bandwidth 0.034..0.127 under the fault against 0.05 (ff_cold: 13.1 / 16.5
minutes). Faults 3 of 3 caught in 2186 s. `.ci/run` exited 2 after 9216 s (154 minutes): khutap
SIGNOFF FAIL on the stale loop_duty_code37 row alone; signoff/vcdl.toml SIGNOFF PASS; pytest 179
passed.

## 49 minutes (CI 221cb8b)

`.ci/run` on a clean clone of 221cb8b, empty HOME, CI=true, one other bench run beside it for its
first 11 minutes (8 cores, AMD
EPYC, about three times the speed a core of 82073f5's machine: a dcc sample at ff_cold 3.3..3.8
minutes against 10.6..11.0). Exit 0, "CI wall time: 49 minutes"; khutap.toml SIGNOFF OPEN (spec
37 of 43, every miss on signoff/pending), vcdl.toml SIGNOFF PASS, pytest 179 passed. Every
figure of the spec stage is the same as in 82073f5's run.

| part | minutes | what sets it |
|---|---|---|
| signoff spec | 33.7 | loop 21.7 / 18.7 / 27.2 at tt / ss_hot / ff_cold (settling run 7.3 / 7.6 / 9.5); dcc 3.0..5.2 a sample; model 5.1..8.4; interp 2.7..5.7; line 3.7..6.4 and 1.0..1.7 a mismatch sample |
| signoff faults | 15.3 | the pump-mirror fault's six model runs, three at a time |
| vcdl.toml, pytest | beside | |

The Makefile runs khutap.toml at nproc + 1 jobs: signoff gives each of its three faults
9 // 3 = 3 jobs, so the pump-mirror fault's model runs take two rounds, not three (at 8 jobs,
2 a fault).

The same command on a clean clone of 0b20987 (documents and line.window_margin since): exit 0, "CI
wall time: 56 minutes"; spec 2574 s with every figure as in 221cb8b's run, the loop 27.3 / 22.9 /
35.6 minutes at tt / ss_hot / ff_cold; faults 3 of 3 in 822 s; vcdl.toml SIGNOFF PASS; pytest 181
passed. The same jobs ran 10..60 % longer than in 221cb8b's run on the same machine, an hour later.

## 69 minutes (CI f7b0733)

`.ci/run` on a clean clone of f7b0733, empty HOME, CI=true, nothing else on the machine: exit 0,
"CI wall time: 69 minutes". khutap.toml SIGNOFF OPEN (spec 37 of 43, every miss on
signoff/pending), vcdl.toml SIGNOFF PASS, pytest 186 passed. The same command on a clean clone of
e4ac4e0, an hour before on the same machine, took 56.7 minutes and exited 2 on lock_cycles
(model-line-lost-pulse-count.md).

| part | e4ac4e0 | f7b0733 | what sets it |
|---|---|---|---|
| signoff spec | 40.9 | 51.2 | line 13.7 / 12.6 / 16.1 -> 18.6 / 17.0 / 20.3 at tt / ss_hot / ff_cold; loop 24.9 / 21.4 / 31.7 -> 29.7 / 28.2 / 37.7 |
| signoff faults | 15.6 | 17.8 | the pump-mirror fault's six model runs, three at a time |
| vcdl.toml, pytest | beside | beside | vcdl.toml's drc 458 / 294 s, spec 670 / 771 s |

Job-minutes by the run folders' file times, e4ac4e0 -> f7b0733: dcc 105 -> 129, line 78 -> 104,
loop 78 -> 96, model 43 -> 58, interp 27 -> 34. Every bench ran 22..37 % longer in the later run.
The code changes between them touch the model bench alone.

The line bench's eight band ends at 400 MHz are now held from their operating point at a 5 ps
step (vcdl-band-overlap-ff-hot.md). In f7b0733's tt run they took 13.8 of its 18.6 minutes, and
the other range points 4.2. In 221cb8b's run the whole line bench took 3.7..6.4 minutes a corner.
About 30 job-minutes are added, some 4 minutes of wall time on 8 cores.

**Left.** 69 minutes against 60 (bench_minutes).
- A 1.35 V end settles within three cycles, but it runs three fill cycles and eight held ones.
  Cutting those to one and five would save about an eighth of the held time.
- The dcc samples, 105..129 job-minutes, are the largest part.
- Neither cut has been made or run.
