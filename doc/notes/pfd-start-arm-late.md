# pfd: the first comparison after start missed ck0 k+1 near T (fixed: the arm opens on ref)

**What failed.** The pfd's row says that after start the first edge it counts is fb, "so edge k
of ck8 meets edge k+1 of ck0". It does so only when ck0 k+1 comes at least t_arm after ck8 k.
The arm latch is set by dnb, so the up flop's hold lets go after fb's buffer, the dn flop and
two latch gates; a ref edge sooner than that is not counted, and dn runs on to ck0 k+2: one
whole period of pump current at start.

| corner | t_arm (first ref edge counted after the first fb edge) | run |
|---|---|---|
| tt | 300 ps | arm deck of benches/loop.py on the schematic (build/runs_loop/arm_tt, working tree of dcc9850) |
| ff_cold | 240 ps | `signoff sim signoff/khutap.toml loop --corner ff_cold --out build/runs_loop/new_ff`, working tree of dcc9850 |
| ss_hot | 390 ps | `signoff sim signoff/khutap.toml loop --corner ss_hot --out build/runs_loop/new_ss`, working tree of dcc9850 |

In the whole transistor deck at tt, the line 13.5 ps short at start (build/runs_loop/x_tt, the
reference run of build/t0 with up, dn and the arm saved): ck8 at 21.851 ns, ck0 17 ps later
at 21.868 ns, dn up at 22.047 ns, armb down at 22.184 ns (333 ps after ck8). The up flop
missed ck0's edge at 21.868 ns and fired on the next one, at 23.120 ns, and dn fell at
23.509 ns: a 1.46 ns dn pulse. vctrl fell 40 mV in two cycles (0.8504 to 0.8104 V), which
lengthened the line by ~27 ps.

**What it does to the product.** With the line within t_arm of T at start (0.1 T is 125 ps at
800 MHz and 250 ps at 400 MHz, both within 300 ps), the first comparison pumps
Icp (T + e0) instead of Icp e0. That lengthens the line by about a T (a = Icp K_DL / C_loop):
38 ps at tt and 57 at ff_cold from 20 ps short, by the model with each corner's parameters.
The whole deck's first dn pulse read 1502 ps at tt and 1544 at ss_hot (ref_first_dn_ps). A line that starts short by
less than that overshoots into long by the difference. After the first pulse the pairing is
the plain one (ck8 k + 1 comes before ck0 k + 2), so the loop still settles from the right
side, with no false lock. The sequence's 30 ps release step (vtest to vstart) does not cover
the kick at ff_cold, and the line gives only 15..22 ps of it (release_step, pending).

**What could change (the options weighed).** One of:
- set the arm from fbi directly, in one gate beside the dn flop, and make the up flop's hold
  let go within the smallest start error the sequence allows (30 ps): t_arm from 300 ps to
  under 30;
- or keep the latch and start the loop short by more than t_arm plus the kick at every corner
  (the sequence: vstart at least t_arm + a T short of T);
- or hold the pump's first pulse after start (start to the pump one cycle after the pfd's arm).

**In the benches.** The model now has t_arm (benches/loop.py measures it on the pfd at the
corner, one transient a gap, 0..T/2 in 10 ps steps), so its step has the same kick as the
transistors' (loop-model-agreement.md). The reference run still starts 20 ps short at start
with the pulse inside its ten cycles (a start past the pulse stalled ngspice's operating point at
ff_cold, loop-ref-overshoot.md), so it overshoots there. Nothing hides the pulse: the settling
run and the whole loop start 0.1 T short, from start, and keep it.

**Fix (pfd).** The arm no longer waits for the first fb edge. A small flop on refi (pfd_arm,
D = 1, cleared while start is low) sets on the first ref rise that follows a ref low seen with
start high, and armb then releases both flops (the dn flop's hold was start). The up flop's x
is held through that ref edge and cannot charge until ref falls, so ref k is never counted;
the dn flop opens well before fb k. Both flops open between ref edge k and fb edge k, and fb k
meets ref k+1 at any gap 0..T/2, at any duty and any start phase, with no race at a small gap.
The arm's own delay only has to stay under T - gap (T/2 at the widest gap): it is 220 / 270 / 350 ps
from ref's source edge at ff_cold / tt / ss_hot, and nothing in the cell toggles once armed. A twin of pfd_arm sits on
fbi as its load; dnb keeps the old arm's input as a load (pfd-arm-first-cut.md).

benches/loop.py's arm search had a single ref and fb edge, which the new arm does not count
(it needs a ref rise before fb): ref and fb are now 50 % clocks, fb from 1 ns and ref a gap
later; a gap counts where the first dn pulse ends within gap + T/2. 5 ps steps (2 before): the
old pfd reads 250 ps at ff_cold either way, and the search takes 26 s as before (28 s).

| figure (schematic, 800 MHz) | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| t_arm_ps, before | 300 | 390 | 240 | as above (dcc9850) |
| t_arm_ps, after | 0 | 0 | 0 | `signoff sim signoff/khutap.toml model --corner C --at fin_mhz=800 --out build/runs_pfd/model_C_B`, working tree of d290451 |
| pairing, 0..T/2 in 20 ps, duty 40 and 60 %, 800 and 400 MHz (tt 800 only) | all | all | all | dev deck armdev.py in build/runs_pfd/dev |
| pairing, 13 / 7 start times over 1.5 T, gaps 0..T/2 in 125 ps | | all | all | armdev.py (start sweep) |

The whole loop at ff_cold (`signoff sim signoff/khutap.toml loop --corner ff_cold --out
build/runs_pfd/loop_ff`, working tree of d290451, 24.2 minutes):

| figure | before (base_ff, dcc9850) | after |
|---|---|---|
| ref_error first -> last, ps | -10.34 -> +31.72 | -20.08 -> -16.03 |
| ref_error_ratio | 3.081 | 0.827 |
| ref_vctrl_move_mv (ten cycles) | -21.6 | -5.16 |
| ref_correction_ok / locked | 0 / 0 | 1 / 1 |
| model_err_pct | 11.6 (CI's run of 4cdbfb5) | 8.8 |
| ref_power_pfd_mw | 0.3436 | 0.3596 |

The bench no longer prints ref_first_dn_ps; the ten cycles' vctrl move shows the whole-period
pulse gone. The pfd's power at ff_cold is now 0.36 mW against 0.35: the arm's four gates on
each of refi and fbi (pfd-arm-first-cut.md).

At tt (`signoff sim signoff/khutap.toml loop --corner tt --out build/runs_pfd/loop_tt`, working
tree of d290451, 12.7 minutes): reference run -17.06 -> -15.37 ps (ratio 0.937, was -13.54 ->
+13.25 on 5eb94e0), ref_correction_ok 1, locked 1, spe_ps 0.48, model_err_pct 1.9 (5.4 in CI's
run of 4cdbfb5), ref_power_pfd_mw 0.3301 (0.3146 before).
