# model: the block runs took 14..17 minutes a corner against 8

**What failed.** The model bench's block runs (benches/model_blocks.py, measure()) took 14.3
minutes at ss_hot 800 MHz and 16.0 at 400 MHz (`signoff sim signoff/khutap.toml model --corner
ss_hot --at fin_mhz=F --out build/mb/base_ss_hot_F`, schematic, two benches side by side, load
average 8..12 on 8 cores). The architecture allows 8 (R28).

**Cause.** Minutes by deck (file times in the run folders; every run is `signoff sim
signoff/khutap.toml model --corner C --at fin_mhz=F --out build/mb/NAME`, schematic):

| run | code | line | pump | det | cap | win | all |
|---|---|---|---|---|---|---|---|
| ss_hot 800, base_ss_hot_800 | before | 8.13 | 3.57 | 0.32 | 0.35 | 1.92 | 14.28 |
| ss_hot 400, base_ss_hot_400 | before | 8.85 | 3.25 | 0.16 | 0.39 | 3.35 | 16.01 |
| ss_hot 800, new1_ss_hot_800 | line, pump alter | 7.41 | 5.10 | 0.49 | 0.70 | 2.52 | 16.22 |
| ss_hot 400, new1_ss_hot_400 | line, pump alter | 8.41 | 5.44 | 0.27 | 0.62 | 2.14 | 16.89 |
| tt 800, final_tt | line, pump alter | 8.33 | 3.95 | 0.43 | 0.49 | 2.16 | 15.36 |
| tt 400, final_tt | line, pump alter | 9.86 | 4.17 | 0.23 | 0.43 | 2.25 | 16.94 |
| ff_cold 800, final_ff_cold | + det alter, window | 23.04 | 4.27 | 0.44 | 2.87 | 1.30 | 31.91 |
| ss_hot 400, fault copy | all below | 6.78 | 1.97 | 0.21 | 0.37 | 1.68 | 11.00 |
| ss_hot 800, final_ss_hot_800 (load 3..4) | all below | 5.24 | 1.94 | 0.30 | 0.46 | 1.08 | 9.02 |

The runs shared the machine with other benches (load 6..14 on 8 cores): the cap deck, which did
not change, took 1.6..2.0x its "before" time in new1. `/usr/bin/time` on final_tt (both rates,
-j 2) read 1632 s of CPU for 1023 s of wall: the decks are CPU-bound. The fault copy's run has
the doubled pump (tests/faults/cp_pump_mirror_doubled.patch), which does not change the decks'
cost.

- Line deck: 20 points (13 grid, 6 trims, 1 stepped) each behind `alterparam` and `reset`. A
  reset re-reads the kit's models: one point of 7 cycles took 19 s of analysis and 40 s of wall
  (`ngspice -b build/mb/exp/A.sp`), 1 cycle 5.5 s (T1.sp); the load and reset took 20..26 s a point.
  After the reset the grid's cycles set the cost: 2.3..4 s a cycle, 121 cycles at 800 MHz.
- Pump: 7 runs of 26 cycles at T/200, each behind a reset, with three static pumps (for the DC
  sweep and the AC) idling through every transient step.
- Window: a fixed 5 ps step, so 500 steps a cycle at 400 MHz over 68 cycles.
- Stepped point for the bias pole: 14 cycles at 800 MHz.

**Fix (benches/model_blocks.py).**
- Line: one reset, then `alter` on the sources for each point. The stepped point is gone (the pole is AC on vbp, model-bias-pole-400.md, 3 s).
  Td, widths, skew, s(code) and the ladder read the same to 0.000 % (ss_hot, both rates).
- Pump: `alter` for its runs; 22 cycles, the gain fitted over the last six (the lag has settled
  by cycle 15: the free node's move a cycle is within 0.3 % from there); gain -0.28 % at 800,
  -0.23 % at 400. The static pumps run in a deck of their own: the pump's decks took 1.75
  minutes at ss_hot 800 against 4.14 with them inside (build/mb/runpump.py into build/mb/pumpsplit, the pump
  alone on the same netlist); in final_ss_hot_800 Icp, q_off, t_rst and C_loop read as before, the gain
  -0.3 %. T/100 in place of T/200 moved q_off from 0.64 to 0.82 fC, so the step stays T/200.
- Detector: `alter` for its two duties.
- Window: T/250 (5 ps at 800 MHz as before, 10 ps at 400: early 21.92 -> 21.97 ps, late 24.59
  -> 24.61); sweep -39..+40.5 ps, 54 cycles, on the old sweep's points, 15 ps past the widest window read
  (21.9 / 24.6 ps at ss_hot 800, as before).

**Still open.** Not met: 9.0 minutes at ss_hot 800 and 11.0 at 400 on the final code, 31.9 at
ff_cold 800 (before the pump's split).
The line deck alone is 5.2..9.9 minutes a rate at ss_hot and tt: 19 points, 121 cycles at 800
MHz and 95 at 400, each cycle at T/50. The grid cannot be read sooner: at 800 MHz the cycle
before the read differs by 1.5 % (band 1, 0.5 V) and 20 % (band 2, 0.6 V) from the read, and at
400 MHz by up to 0.7 %; the trims' ckd width still moves 3..15 ps a cycle at their read.
At ff_cold each line point costs ~60 s: its operating point fails dynamic and true gmin
stepping and comes from source stepping (17 points) or the transient op (3). `optran` (deck.OPTRAN)
is not in effect in either form of the deck: the "before" logs show gmin stepping at every point
too, so the setting does not survive a reset. Where it was in effect (`ngspice -b build/mb/exp/B.sp`,
no reset) a 7-cycle point at ss_hot took 50 s of analysis against 19. Next: optran for ff_cold's
points only, if it beats source stepping there, then the trims in a deck of rx, dcc and the line
only (ckd does not see the taps' loads). ff_cold 400 was stopped unfinished.

## ff_cold: the operating point a point

**What failed.** At ff_cold each line point took 40..60 s and each pol 1 trim 80..117 s
(`signoff sim signoff/khutap.toml model --corner ff_cold --out build/mbff/base_ff_800`, schematic,
800 MHz): the line deck 19.4 minutes.

**Cause.** ngspice's op fails dynamic and true gmin stepping at every point, then source
stepping converges (16 points) or fails and the transient op ends it (the three pol 1 trims).
One point's op alone: 29.3 s with gmin stepping, 4.3 s with source stepping only (`ngspice -b`
on build/mbff/exp/o_def.sp and o_g0.sp, copies of base_ff_800's line.sp). A short optran after the
reset was no faster: 100 ns took 32 s of analysis for a point against 20 for source stepping
(v3.sp, v1.sp). Nodesets from the converged op did not converge either (v5.sp).

**Fix.** Each held deck (line, cap) first runs its first point's op alone; where that op reached
source stepping the deck gets `.options gminsteps=0`. At tt and ss_hot dynamic gmin stepping
converges and the op is as before. The unused optran and its reset are gone from the line deck.

| run (`signoff sim signoff/khutap.toml model --corner C ...`) | line | pump | det | cap | win | all |
|---|---|---|---|---|---|---|
| ff_cold 800, before, final_ff_cold (build/mb) | 23.04 | 4.27 | 0.44 | 2.87 | 1.30 | 31.91 |
| ff_cold 800, before, --out build/mbff/base_ff_800 | 19.4 | 1.9 | 0.25 | (1) | | |
| ff_cold 800, after, --at fin_mhz=800 --out build/mbff/new_ff_800 | 10.9 | 1.4 | 0.3 | 0.8 (2) | 1.0 | 14.9 |
| ff_cold 400, after, --at fin_mhz=400 --out build/mbff/new_ff_400 (load 10..13) | 15.53 | 1.78 | 1.36 (2) | 0.57 | 1.34 | 20.57 |
| tt 800, after, --corner tt --at fin_mhz=800 --out build/mbff/new_tt_800 | 6.28 | 1.58 | 0.49 | 0.52 | 1.06 | 9.92 |

(1) The tree's top changed under the run (dcc_ref split out, 31d84a0) and its cap deck failed.
(2) det and cap with the cap deck's probe. model_block_minutes read 15.33 (800) and 21.15 (400)
with both probes.
Load 3..7 on 8 cores.

A line point now takes 25..37 s, a pol 0 trim 22..25 s, a pol 1 trim 46..55 s (the transient
op); the probe 0.45 minutes. Points 0..15 of base_ff_800 and new_ff_800 read the same edges to
0.00 ps. The three pol 1 trims moved by up to 6 ps an edge: their transient op starts from
wherever the failed source stepping left the state, so its end moves with what ran before
(s(128) of pol 1 59 -> 63 ps, s(255) 218 -> 219). The fine window moved 0.5 ps with the
sweep's start (-40 -> -39 ps, 057bb11), not with the op. lock_cycles 2248 and bw_ratio 0.03623 as in
final_ff_cold.
At tt the probe found gmin stepping converging and no option went in: params.json of
new_tt_800 and final_tt agree within 0.01 % in every field; lock_cycles 2152, bw_ratio 0.03243.

ff_cold 400 had no run to its end before (stopped in final_ff_cold's set, and in base_ff_800's):
lock_cycles 2160, bw_ratio 0.03084.

**Still open.** 14.9 minutes at ff_cold 800 and 20.6 at 400 (under a load of 10..13) against 12: the transients themselves (7 cycles at
T/50, 20..30 s a point under load) and the pol 1 trims' transient op (3 x ~50 s) are most of it.

## ff_cold 400 MHz: the line's transients are the floor

**What failed.** 14.19 minutes at ff_cold 400 MHz and 9.61 at 800 against 8 (`signoff sim
signoff/khutap.toml model --corner ff_cold --at fin_mhz=F --out build/runs_model/base_ff_F -j 1`,
schematic, dad86b5, load 8..10 on 8 cores).

**Cause.** Minutes by deck (file times):

| run | line | pump | det | cap | win | all |
|---|---|---|---|---|---|---|
| ff_cold 400, base_ff_400 | 11.44 | 1.10 | 0.12 | 0.88 | 0.67 | 14.20 |
| ff_cold 800, base_ff_800 | 7.27 | 0.81 | 0.20 | 0.79 | 0.55 | 9.62 |

- A line point costs by the nanosecond, not by the cycle: 2.2 s a simulated ns at either rate
  (a grid point 25..39 s at 400 MHz for 12.5 ns, 17..24 s at 800 for 8.75 ns). 400 MHz runs
  237 ns of line transients, 800 MHz 151.
- One point alone (`ngspice -b build/runs_model/exp/p0.sp`, grid point 0 at 400 MHz, rusage):
  op 3.4 s (source stepping, 537 iterations); transient 27.7 s, 470 steps taken and 130 rejected,
  4171 iterations (7..9 a step), device load 19.5 s of it. The iterations are the line's own:
  the line, dcc and rx alone take 6 a step. `itl4=30` changed nothing (the rejections are
  truncation, not Newton).
- The pol 1 trims at codes 64, 128 and 255 take 46..76 s: source stepping fails (7 s) and the
  transient op runs its default 10 us (17 s). Run right after the code-0 op, it fails the same way.
- Duplicated work: each probe's op is its deck's first op again (0.35 minutes line, 0.57 cap);
  the trim at (pol 0, code 0) is the grid's band 1, 1.35 V point over its first 5 cycles; the
  cap deck reset before each point.

**Fix (benches/model_blocks.py).**
- The first point of the line and cap decks runs whole in the probe's deck (ngspice's own op,
  as deck.op_options reads it); the rest of the deck follows with its options.
- Points on one operating point share one run, the longest; each reads its own cycles (the step
  is T/50 in both). The (0, 0) trim is read from the grid's band 1, 1.35 V run.
- Cap deck: `alter` on its source, no reset.

Every figure is as before: params.json of new and base agree in every field at both rates
(vctrl's capacitance within 1e-11 relative); lock_cycles 2160 / 2248, bw_ratio 0.0308408 /
0.0362283, vctrl_cap_dev_pct 4.049, bias pole 4.1251 ns, the line's Td points, the pump's gain,
C_loop and the window to the printed digit. At tt 800 likewise (lock_cycles 2152, bw_ratio
0.0324314, vctrl_cap_dev_pct 3.326, bias pole 4.8436 ns).

| run (`... --corner ff_cold --at fin_mhz=F --out build/runs_model/RUN -j 1`) | line | pump | det | cap | win | all | load |
|---|---|---|---|---|---|---|---|
| 400, base_ff_400 (dad86b5) | 11.44 | 1.10 | 0.12 | 0.88 | 0.67 | 14.19 | 8..10 |
| 400, new_ff_cold_400 (working tree) | 10.77 | 0.90 | 0.14 | 1.48 | 0.61 | 13.88 | 8..10 |
| 800, base_ff_800 (dad86b5) | 7.27 | 0.81 | 0.20 | 0.79 | 0.55 | 9.61 | 9 |
| 800, new_ff_cold_800 (working tree) | 7.40 | 1.03 | 0.15 | 0.98 | 0.63 | 10.18 | 7..8 |
| tt 800, base_tt_800 (dad86b5's model_blocks.py) | 4.86 | 0.68 | 0.13 | 0.28 | 0.49 | 6.41 | 4..6 |
| tt 800, new_tt_800 (working tree) | 3.28 | 0.61 | 0.12 | 0.27 | 0.51 | 4.78 | 7..8 |

At ff_cold the saving is 4 % of the work (one 12.5 ns point, two ops, two loads, three resets), inside the
machine's noise: the same cap probe took 34 s in base_ff_400 and 49..70 s in later runs.

**Tried, not kept.** The cap's ops by continuation with no probe: ngspice starts every op from
its initial junction voltages, not the last solution, so gmin stepping failed at all three points
(145 s against 75). KLU in the pump deck: 53 -> 48.5 s, within the noise. `save` of the
17 read vectors only: a 400 MHz grid point's transient 17.0 s with every vector, 18.0 with the
17 (`ngspice -b build/runs_model/exp/p0n.sp`, `p0s.sp`, load 4; the same point took 27.7 s at load 9).

**Still open.** Not met at ff_cold 400 (13.9) or 800 (10.2). The 18 line transients at 400 MHz
(13 grid points and 5 trims, 12.5 ns each) take ~9 minutes alone at a load of 8..10: no change in
the faithful list reaches 8 there. Each figure reads the last three cycles of its run; every grid
point moves the model (all four bands enter worst_a and the band search); the trims' width still
moves at its read. What would, for review: the trims in a deck of rx, dcc, dcc_ref and the line
only (588 of the deck's 1107 transistors; ckd drives only the line's input), about 1.5 minutes at
400 MHz; the pol 1 trims' op by a short optran of their own (~7 s each, but their op then moves).

## ff_cold: the trims in a deck of their own

**What failed.** 11.47 minutes at ff_cold 400 MHz and 8.69 at 800 against 8 (`signoff sim
signoff/khutap.toml model --corner ff_cold --at fin_mhz=F -j 1 --out build/runs_model/base2_ff_F`,
schematic, d290451, load 3..4.5 on 8 cores).

**Cause.** The six trims ran in the whole line deck: 3.0 minutes at 400 MHz, 1.7 at 800. The
three pol 1 trims took 33..59 s each there (source stepping fails, the transient op runs 10 us).
The cap deck's probe took 39 s, most of it gmin stepping failing.

The trims' T/50 read is not settled. ckd's width at band 1, 1.35 V, against a 5 ps step
(`ngspice -b` on copies of base2_ff_400's line.sp with the step changed, build/runs_model/exp2):

| max step (400 MHz) | Td | ckd width | trims' ckd, six codes |
|---|---|---|---|
| 50 ps (T/50, as run) | +1.57 % | +15.7 ps | 0.0..30.0 ps |
| 25 ps | +0.09 % | +3.2 ps | |
| 20 ps | | | 0.3..9.0 ps |
| 16.7 ps | +0.54 % | +0.6 ps | |
| 10 ps | +0.18 % | +0.15 ps | 0.0..2.1 ps |

At 50 ps ckd's pulse jumps 10..40 ps from cycle to cycle (base2_ff_400, (0, 255): 793, 835,
834, 806, 817 ps). At 10 ps it settles within 0.5 ps (801.5, 801.1, 801.2). The "3..15 ps a
cycle" of the last section was this. A deck that differs only in blocks off ckd moves ckd by up
to 11.6 ps at 50 ps, and by 0.03 ps at 10 ps. A 10 ps point costs what a 50 ps point does: 4.3
Newton iterations a step against 7.6, no rejected steps against 23 %.

**Fix (benches/model_blocks.py).**
- Trims: a deck of rx, dcc, dcc_ref and the line, with the top's wire and dummy caps on the
  taps (TRIM_DROP), at a 10 ps step, with its own first-point probe. ckd drives only the
  line's input. Against the whole deck at 10 ps, ckd reads the same to 0.03 ps at 400 MHz
  ((0, 0), (0, 255), (1, 128)) and 0.014 ps at 800 ((0, 0), (1, 64), (1, 128)). Its pol 1
  ops converge by source stepping.
- dcc_dw keeps its source: ck0 over the trims' five cycles of the grid's band 1, 1.35 V run.
- Cap deck: no probe of its own. It takes the line deck's op reading (it holds every block of
  that deck). At ff_cold both probes found gmin stepping failing; vctrl's C reads the same
  (1.5e-13 relative).
- The line's grid, its AC, pump, detector and window decks are as before, T/50 included: their
  figures are bit for bit the same.

| run (`... --out build/runs_model/RUN -j 1`) | line | trims | pump | det | cap | win | all | load |
|---|---|---|---|---|---|---|---|---|
| ff_cold 400, base2_ff_400 (d290451) | 5.88 | 3.00 | 1.07 | 0.15 | 0.87 | 0.52 | 11.47 | 3..4.5 |
| ff_cold 400, new1_ff_400 (working tree) | 5.68 | 2.11 | 0.91 | 0.11 | 0.37 | 0.55 | 9.72 | 4..5 |
| ff_cold 800, base2_ff_800 (d290451) | 4.51 | 1.70 | 0.58 | 0.12 | 0.94 | 0.86 | 8.69 | 0..4.4 |
| ff_cold 800, new2_ff_800 (working tree) | 4.24 | 0.83 | 0.68 | 0.13 | 0.28 | 0.54 | 6.69 | 4.3..5.6 |
| tt 800, base2_tt_800 (d290451) | 4.14 (1) | | 0.70 | 0.13 | 0.40 | 0.96 | 6.32 | 3.7..4.6 |
| tt 800, new2_tt_800 (working tree) | 3.23 | 0.84 | 0.71 | 0.17 | 0.31 | 0.86 | 6.10 | 3.7..4.7 |
| ss_hot 400, base2_ss_400 (d290451) | 4.52 (1) | | 1.11 | 0.18 | 0.62 | 1.10 | 7.51 | 2.8..6.1 |
| ss_hot 400, new2_ss_400 (working tree) | 3.55 | 1.35 | 1.58 | 0.19 | 0.44 | 1.01 | 8.09 | 2.8..5.6 |

(1) With the trims. The tt pair and the ss_hot pair ran side by side.

The working tree is d290451 with this model_blocks.py, run from a copy of d290451: blocks/pfd.spice
was being changed in the tree. cells.spice of base and new are the same file. new1_ff_400 ran
with the step as T/250 and ck0 saved in the trims: the same decks.

Figures, new against base: params.json agrees in every field but s(code). lock_cycles 2160 /
2248 / 2152 / 2200 (ff_cold 400 / 800, tt 800, ss_hot 400), bw_ratio 0.0308408 / 0.0362283 /
0.0324314 / 0.0390569, vctrl_cap_dev_pct 4.049 / 4.049 / 3.326 / 2.852; the bias pole, the
line's Td points, the pump's gain, C_loop, the window and pfd_skew to the printed digit; t_arm 0
(not measured by this bench).

| s(code), ps | pol 0: 255 | pol 1: 0 | 64 | 128 | 255 | trim_code | duty_out_pct |
|---|---|---|---|---|---|---|---|
| ff_cold 400, base2_ff_400 (50 ps) | 225 | -17 | 11 | 65 | 209 | 206 | 49.758 |
| ff_cold 400, new1_ff_400 (10 ps) | 227 | -13 | 23 | 73 | 219 | 198 | 49.768 |
| ff_cold 800, base2_ff_800 (25 ps) | 249 | -12 | 13 | 63 | 219 | 86 | 49.564 |
| ff_cold 800, new2_ff_800 (10 ps) | 248 | -12 | 26 | 77 | 226 | 70 | 49.588 |
| tt 800, base2_tt_800 (25 ps) | 530 | -19 | 32 | 112 | 316 | 19 | 50.091 |
| tt 800, new2_tt_800 (10 ps) | 527 | -18 | 33 | 113 | 321 | 20 | 49.938 |
| ss_hot 400, base2_ss_400 (50 ps) | 485 | -63 | 18 | 142 | 418 | 8 | 50.234 |
| ss_hot 400, new2_ss_400 (10 ps) | 498 | -63 | 26 | 148 | 433 | 8 | 50.218 |

s moved by up to 15 ps, inside the T/50 read's own error (up to 30 ps), not by the deck: the
same step in the whole deck reads the new values. The model's trim moves 0..16 codes; its duty
out 0.01..0.15 %.

**Still open.**
- ss_hot 400 MHz: 8.09 against 7.51, side by side. The same pump deck took 0.47 minutes more
  in the new run; the trims took 1.35 against 0.95 inside the line deck. Where the whole
  deck's ops converge, a 10 ps trim costs 13..15 s against 11..12 s at 50 ps (ss_hot).
- ff_cold 400 MHz: 9.7 minutes. The 13 grid points are 5.7 of it (25 s a 12.5 ns point at a
  load of 5). Blocks off the taps are already out of that deck; without pfd, tapsamp and
  interp on the taps Td reads 0.44 % long (10 ps step, exp2).
- The grid's Td carries the same T/50 error: +1.57 % at band 1, 1.35 V and -0.31 % at 0.5 V
  against 5 ps. The tolerance of +-0.1 % is below it. A 10 ps grid costs what T/50 does; it
  would move every Td point and the model's figures with it. For review.
- At 800 MHz the trim at (0, 255) has not settled in its five cycles (306, 286, 276, 271 ps a
  pulse at 5 ps): s(255) of pol 0 reads ~8 ps short. At 400 it settles by the third cycle.

## ff_cold 400 MHz, extracted line: each held deck loaded twice

**What failed.** 27.1 minutes at ff_cold 400 MHz in CI 126550e, 29.87 on this machine
(`signoff sim signoff/khutap.toml model --corner ff_cold --at fin_mhz=400 --out
build/sim-model-ff400-base`, 2126a71, load 6..8 on 8 cores), against 8.

**Cause.** Minutes by deck (file times):

| run | line (probe) | trims (probe) | pump | det | cap | win | all |
|---|---|---|---|---|---|---|---|
| sim-model-ff400-base (2126a71) | 18.69 (1.77) | 3.87 (0.87) | 3.73 | 0.27 | 1.10 | 2.23 | 29.87 |

One grid point alone (`ngspice -b build/exp/e0.sp`, point 2 of that run's line.sp, rusage, load 8):

| part | s | |
|---|---|---|
| deck load | 71.8 | subckt and param expansion 56.2, parsing 15.6 |
| op | 22.7 | source stepping, 2529 iterations |
| transient, 12.5 ns | 75.1 | 539 accepted, 166 rejected timepoints, 7073 iterations; device load 59.3 |

The same header and cells with one device expand in 0.04 s: the expansion is the deck's own
devices (the kit's fet subcircuits), paid at each load. The line and trim decks were each
loaded twice: the first point alone as the op probe, then the deck again for the rest.

**Fix (benches/model_blocks.py).** The held decks run their first point in the deck itself,
with ngspice's own op. A control line then reads the log so far (ngspice's notes go to stderr,
unbuffered) and sets `option gminsteps=0` for the rest of the run where that op reached source
stepping; the option takes effect without a reset. NAME_first.log keeps the probe's part of the
log. The cap deck keeps first_run where it has no line reading (the loop bench's path).

The decision and the ops are the same: every raw file of the line deck (13 points and the AC)
reads bit for bit as in the base run.

**Tried, not kept.**
- `.options bypass=1` on the grid point: its source stepping failed and the transient op
  started (e1.sp); stopped.
- A 25 ps step in place of T/50 (e2.sp): 639 accepted and 60 rejected timepoints, 6344
  iterations against 7073; every Td would move for 10 % of the transient.

The same grid point read alone (e0.sp) and in the deck's sequence reads Td 2016.9 against
2021.9 ps and ckout's width 1092.1 against 1079.5 ps: T/50's read moves with what ran before
in the circuit.

| run (`... --corner ff_cold --at fin_mhz=400 --out build/RUN`) | line | trims | pump | det | cap | win | all | load |
|---|---|---|---|---|---|---|---|---|
| sim-model-ff400-base (2126a71) | 18.69 | 3.87 | 3.73 | 0.27 | 1.10 | 2.23 | 29.87 | 6..8 |
| sim-model-ff400 (working tree) | 17.82 | 3.38 | 2.70 | 0.13 | 0.75 | 1.78 | 26.58 | 7..8 |

The two loads are 1.3 minutes of the 3.3; the pump, cap and window decks did not change. params.json
of the two runs agrees in all 114 fields, and every printed figure is the same: lock_cycles 2168,
loop_bandwidth 0.0475097, vctrl_cap_dev_pct 2.934, bias pole 3.4666 ns.

**Still open.** 26.6 minutes against 8 (10 asked). The line's 13 points are 17 minutes of it:
at ff_cold each is an op by source stepping (~23 s) and a transient at ~10 Newton iterations a
timepoint, on 1238 devices. No change of the bench's method in this list cuts that threefold:
the step (10 % fewer iterations at 25 ps, every Td moved) and the cycles are the row's. What is
left, for review: the corrector in the grid's deck only as ckd's source (dcc is 418 of
the deck's 1238 transistors; dcc_dw needs it at one point only), measured against the
whole deck before it is kept; the vcdl's fingers merged (khutap/deck.py, pending), which cuts
the line's share of each load and each timepoint.
