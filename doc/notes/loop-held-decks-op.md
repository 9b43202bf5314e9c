# loop: the held decks' operating points at ff_cold

**What failed.** The loop bench at ff_cold took 5.07 minutes for the line and 14.71 for the
calibration (`signoff sim signoff/khutap.toml loop --corner ff_cold --out build/runs_loop/base_ff`,
working tree of dcc9850, schematic, load 9..10 on 8 cores): each point's operating point went
through dynamic and true gmin stepping, both failing, before source stepping or the
transient op (29 failed gmin runs in the pol 1 calibration deck alone).

**Cause.** The same as in the model's line deck (model-block-minutes.md): at ff_cold gmin
stepping never converges on the whole top.

**Fix (benches/loop.py).** The first held deck of a run (the band search) probes its first
point's operating point with deck.op_options; where that reached source stepping every held
deck of the run (search, curve, calibration, phase code 37) and the loop decks get
`.options gminsteps=0`. One probe a run: the decks share the top and the corner. Each point
keeps its `reset`: with `alter` and no reset, pol 1 code 96 at ff_cold found no operating
point from code 64's state (source stepping and the transient op failed; build/runs_loop/cal_ff).
At tt and ss_hot the probe converges in gmin stepping and the decks are as before.

The loop decks (reference, settling) take the same option. They alternate between the analog
operating point and the logic's bridges until the bridges hold, and at ff_cold each pass after
the first reran the whole op: 16 passes, 16 minutes, in the reference run started at 0.918 V
(build/runs_loop/new_ff, stopped). `.options noopalter` (one pass) is wrong here: the logic's
strapped band reaches the dac bridges only after the first pass, so the reference run of
build/runs_loop/new_ff2 ran the line at band 0's delay (704 ps against T, ref_count_ok 0) and the
bench failed. It is not used; the passes stay, each now from source stepping.

| run (schematic, 800 MHz, 40 %) | load | line | calibration | trim |
|---|---|---|---|---|
| ff_cold, base_ff (before) | 9..10 | 5.07 | 14.71 | pol 1 code 76 |
| ff_cold, cal_ff2 (after, `python3 benches/loop.py --until calibrate` on base_ff's netlist) | 9..10 | 2.95 | (stopped) | |
| ff_cold, new_ff (after) | 8..10 | 3.75 | 10.48 | pol 1 code 76, as before |
| ff_cold, new_ff2 (after) | 4..8 | 2.46 | 8.46 | pol 1 code 76 |

Line delays read the same to 1 ps at every point (band 2: 1023, 1086, 1249, 1675 ps before
and after).

## Minutes by part

`signoff sim signoff/khutap.toml loop --corner C -j 1`, schematic, 800 MHz, 40 %; the machine
shared with other benches (load as given, 8 cores).

| run | load | line | cal | model | ref | fit | settle (cycles) | phase37 | bench |
|---|---|---|---|---|---|---|---|---|---|
| tt, 75609e5 (before; build/t0) | ~5 | 2.26 | 3.16 | 2.08 | 2.33 | 0.57 | ~12 (359) | | ~23 |
| tt, new_tt | 8..9 | 2.35 | 3.97 | 4.11 | 4.48 | 0.67 | 7.30 (343) | 0.42 | 23.30 |
| ss_hot, new_ss | 4..8 | 1.71 | 2.86 | 2.33 | 3.73 | 0.43 | 5.83 (380) | 0.23 | 17.12 |
| ff_cold, new_ff3 (not ended) | 1..3 | 2.69 | 8.24 | 3.49 | > 6 (14 op passes) | | (268) | | |

The model's part now holds the pfd's arm deck (0.3..0.5 minutes) and the reference run its
lead-in (12..16 cycles more, loop-ref-overshoot.md). Not met: 20 minutes at tt at a load of 8..9, nor at ff_cold, whose pol 1 calibration codes each
need the transient op (8.2 minutes alone at a load of 1..3).
