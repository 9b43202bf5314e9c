# pfd: the first comparison after start misses ck0 k+1 near T (open, pfd to change)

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

**What must change (pfd; not changed here).** One of:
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
