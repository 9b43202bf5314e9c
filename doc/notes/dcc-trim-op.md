# dcc: the trim took 12.4 minutes a sample at ff_cold on the extracted line

**What failed.** `signoff sim signoff/khutap.toml dcc --corner ff_cold --samples 2 -j 1` on
2126a71 (this machine, load 7..8 from other runs): trim_minutes 12.39 for sample 1, its op probe
included. CI 126550e read 9.08..13.19 at ff_cold. The aim is 4.

**Where the minutes went.** `rusage all` in copies of sample 1's trim deck, run with signoff's
start-up file:

| part | count | each |
|---|---|---|
| deck load (parse and expansion, 582 MOSFETs) | 5: probe deck, its reset, trim deck, its two resets | 4.3 s |
| op, ngspice's own: Newton, dynamic gmin failed, true gmin | 21 + probe | 9.9 s, 3329 iterations |
| op, source stepping first | | 5.5 s, 1429 iterations |
| offset run, 7.5 ns at 20 ps | 11 | ~3 s after its op |
| trial, 12 cycles at T/250 | 9 | 50..57 s after its op: 3174 points, 11868 iterations |

In sample 1 true gmin stepping ends each op, so deck.op_options kept ngspice's own op and every
op paid the failed dynamic stepping first. In sample 2 true gmin stepping failed too and the probe
set source stepping, as on the schematic line (dcc-trim-minutes.md).

**Fix (benches/dcc.py).**
- `.options gminsteps=0` in the trim deck at every corner, no probe deck: source stepping first.
  Where gmin stepping succeeds, the op is the same circuit's; trial 0's initial solution agreed
  to 0.1 mV but for the detector's SR latch (ddec, not read in a trial), and ckout's mean over cycles
  8..12 to 0.2 uV.
- The deck loads in the offset search's state (clock off, first strobe at 0.5 ns); `alter` on
  vck's and the strobe's pulse and on vxo/vxob starts the trials. No reset: each cost a deck load,
  and a reset draws the same mismatch sample (seed 1 at every load, checked on a small deck).

**Run.** The same command on the working tree of 2126a71 with the fix, build/sim-dcc-ff. Sample 2
before is the bench of 2126a71 run again on that run's header and netlist (build/rerun-base-s2).

| sample | op before | minutes before | after | offset mV | code, pol | duty % | power mW |
|---|---|---|---|---|---|---|---|
| 1 | gmin | 12.39 | 10.57 | -3.193 / -3.193 | 78, 1 / 78, 1 | 49.596 / 49.596 | 1.1488 / 1.1488 |
| 2 | source | 10.01 | 11.01 | 7.627 / 7.627 | 42, 1 / 42, 1 | 49.896 / 49.896 | 1.1609 / 1.1609 |

Every printed figure and every SAR step's mean is the same to its printed digits (sample 1:
-45.35, 132.87, -33.18, 37.45, 0.39, -16.86, -8.79, -3.72, -0.83 mV; sample 2: -52.90, 204.24,
47.71, -11.65, 16.96, 2.17, 10.31, 6.54, 8.48 mV). The minutes are wall-clock beside seven other
ngspice runs: one run's trials took 46..71 s each, so a sample moves +-1 minute from run to run.
From `rusage` the fix saves ~110 s of ngspice a sample where the probe kept gmin stepping (22 ops
at 4.4 s less, four deck loads) and ~30 s where it did not (the probe deck, three loads).

**Failed on the way.** Copies of the trim deck run by hand without signoff's start-up file
(`SPICE_USERINIT_DIR`, which sets ngbehavior=hsa) read other DC rails in the corrector (vrd5 1.637
against 1.516 V, vrd7 1.631 against 1.515) and trial 0's ckout mean 14 mV lower, every edge ~40 ps
early. Runs outside signoff set `SPICE_USERINIT_DIR=<run>/spice`.

**Left.** 10.6..11.0 minutes against 4. The nine trials' transients are 80 % of it (9 x 50..57 s),
and none of their cost goes without moving their means: 3174 points is the T/250 limit over 12
cycles (bench-timestep-duty.md), and the cycles are the settling the SAR reads
(dcc-trim-minutes.md). The deck is 582 MOSFETs, 418 of them the corrector's; the line's cut keeps
52 (the schematic's cut 28), dutydet 58, div8 40. A smaller trial deck (no comparator or div8 in
the trials) would save at most ~15 % and moves the means; not tried.

The cut keeps the extraction's fingers one device each. Merged (m=N) they are not the same
sample: the kit draws mismatch once an instance, sigma over sqrt(l*w*mult), and its MOSFET line
carries no m, so N fingers merged are one draw at one finger's sigma, and every draw after them
moves (dutydet is drawn after the line). 24 devices of 582 would go. The 393 wiring capacitors
are 170 node pairs, linear, and cost ~2 % (dcc-bench-flat-line.md); left as extracted.

The slow node the SAR reads through (dcc-trim-minutes.md, still open): trial 0 of sample 1 held
24 cycles (build/prof/slow.sp). The corrector's vrd0..7 fall 12..15 mV after cycles 0..4 and settle
within 8 cycles; vrr0..7 fall as far and then climb back 0.3, 0.35, 0.2, 0.15 mV each 4 cycles,
and ckout - ckoutb moves 2.2, 1.5, 1.7, -0.3 mV each 4 cycles from cycles 4..8 on.
