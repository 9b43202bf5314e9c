# loop: the reference run's correction overshoots at ff_cold

**What failed.** `signoff sim signoff/khutap.toml loop --corner ff_cold` on 5eb94e0: the ten
reference cycles of the whole transistor deck, started with the line 20 ps short of T (the first
error read -10.3 ps), count right (worst 32.4 ps between ck8 edge k and ck0 edge k+1) and read
the sampler's 77 reads right, and vctrl moves the right way (-21.6 mV, lengthening the line), but
the error ends at +31.7 ps: 3.1x the start error, so the correction check (the last three errors
smaller than the first) fails and loop.locked reads 0. At tt the same run goes -13.5 -> +13.3 ps
(ratio 0.98) and at ss_hot -11.4 -> +6.9 ps (0.60): every corner crosses zero within ten cycles,
which a first-order loop with a <= 0.15 does not do.

**Cause: the pfd's first comparison after start.** The run raised start with the line 20 ps
short, so its ten cycles began with the pfd's start. The pfd's arm opens t_arm after the first
fb edge (300 ps at tt, 240 at ff_cold), so it missed ck0's edge 13..20 ps after ck8's and
pumped dn for a whole cycle (pfd-start-arm-late.md):

| run (schematic, 800 MHz, 40 %) | first dn pulse | vctrl in two cycles | error in ten cycles |
|---|---|---|---|
| tt, the reference deck of build/t0 with up, dn, armb saved (build/runs_loop/x_tt) | 1.46 ns | 0.8504 -> 0.8104 V | -13.5 -> +13.3 ps |
| ff_cold, `--out build/runs_loop/base_ff`, working tree of dcc9850 | | -21.6 mV in ten | -10.3 -> +31.7 ps (3.08) |

The model with t_arm gives the same overshoot from the same start: -19.9 -> +17.7 ps at tt and
-20.8 -> +35.9 ps at ff_cold in ten cycles (the bench's params.json of each run); with
t_arm = 0 it gives -19.9 -> -17.0 and -20.8 -> -17.1.

The specification's reference cycles are "started in lock". A loop in lock has its pfd armed
long before; the run measured the pfd's start instead. The kick itself is the product's (the
settling run and the whole loop start from start as the product does, and keep it), and its
pfd row is a design failure of its own, open in pfd-start-arm-late.md.

**First fix (benches/loop.py on d6c200c, since removed).** The reference run started where the model, with the corner's t_arm,
puts the line 20 ps short once the start has passed: vctrl by the model's step from start,
and the ten cycles from start + 3 bias_tau / T + 2 cycles (the line's bias after the kick; 14
cycles at tt, 12 at ff_cold). The check was as before: count, pattern, vctrl's move against
the first error, and the last three errors smaller than the first.

At ff_cold the reference deck's operating point then took 16 analog/event passes, each from
gmin stepping (loop-held-decks-op.md); the loop decks now take the held decks' source stepping.

| run (`signoff sim signoff/khutap.toml loop --corner C --out build/runs_loop/NAME`, schematic) | start V | model's first | first -> last, ps | ratio | ref_correction_ok | locked |
|---|---|---|---|---|---|---|
| ff_cold, base_ff (before) | 0.8386 | | -10.34 -> +31.72 | 3.081 | 0 | 0 |
| tt, new_tt | 0.9126 | -20.00 | -21.83 -> -17.06 | 0.804 | 1 | 1 |
| ff_cold, new_ff3 | 0.9178 | -20.00 | see Status | | | |
| ss_hot, new_ss | 0.8288 | -20.00 | -20.59 -> -16.54 | 0.813 | 1 | 1 |

tt's cycles before the ten read -54.4, -50.1, -46.0, -40.8, -37.8 ... -22.8 ps against the model's -52.4,
-46.9, -42.0, -37.9, -34.4 ... -20.6, and its first dn pulse 1502 ps.

**A start past the pulse stalls at ff_cold.** `signoff sim signoff/khutap.toml loop --corner
ff_cold` on d6c200c's tree (new_ff3) was stopped after 28 analog/event passes of its reference
deck's operating point. Its reference deck run by `ngspice -b` alone (build/t2, copies of new_ff3's
ref.sp; load 2..4):

| deck | .ic vctrl | op options | analog/event passes (transient ops) | ended |
|---|---|---|---|---|
| A | 0.9178 (past the pulse) | ngspice's own | 24 in 12 minutes, still alternating | stopped |
| B | 0.8386 (curve's point) | gminsteps=0 | 1 | 202 s |
| C | 0.8386 (curve's point) | ngspice's own | 1 | 217 s |

So the start point, not the op options, sets the alternation; why the logic's bridges and the
analog solution do not agree from 0.918 V is not found. CI's bench cannot carry a run that may
not end.

**Status.** The reference run starts at the curve's point again (8bb223a), the pfd's start
pulse inside its ten cycles, so at ff_cold it still overshoots and lock_corners stays on
signoff/pending there; tt and ss_hot read as on 5eb94e0. The model keeps t_arm, which the
settling run's count now meets (loop-model-agreement.md). The model-placed start is removed
from benches/loop.py (it is in d6c200c); once the pfd's arm is mended (pfd-start-arm-late.md)
a start 20 ps short is in lock as it stands. The check is kept as it is.

**Fixed (46d8816).** The pfd's arm now opens on the first ref rise after start, and both flops
are held until then, so ck8 edge k meets ck0 edge k+1 at any gap 0..T/2 (t_arm_ps 0 at three
corners; pfd-start-arm-late.md). The reference run, started 20 ps short as before: -20.08 ->
-16.03 ps at ff_cold (ratio 0.83), ref_correction_ok 1, locked 1; -17.06 -> -15.37 at tt
(`signoff sim signoff/khutap.toml loop --corner C` on the working tree of d290451 with that pfd).
