# loop: the model settled faster than the transistors at ss_hot

**What failed.** CI's run of 773d1af, loop bench: model_err_pct 29.4 at ss_hot (n_model 72
against n_tr 102), 13.2 at tt, 10.3 at ff_cold. The model settled faster wherever the loop
factor was small.

**Cause 1: the line's gain at lock.** The model took band 0's curve at ss_hot from two points
(0.6 and 1.35 V, as a ratio to band 1), and the loop bench's own curve has points 0.25 V
apart. The speed is not linear between them: lock at ss_hot sits at 0.76 V, just under the
0.787 V point, where the chord gives K_DL ~1.0 ns/V. The loop's own path (ck8 - ck0 against
vctrl, run L0) reads 0.72 ns/V there and 0.3..0.6 ns/V further up.

**Cause 2: a slow capacitor on vctrl.** The window comparator's input filter (dutydet: 100 k
res_high_po into 1 pF) hangs on vctrl. The AC that measured C_loop ran at 10..40 MHz and saw
only the 3.93 pF on the node. Below 1 MHz the node reads 4.83 pF: 1.11 pF more over 129 ns
(ss_hot). The loop's tail, 100+ cycles, runs below that corner, so the pump's charge a ps of
error moves vctrl less as the loop settles: 0.032 mV/ps at 100 ps of error, 0.023 mV/ps under
30 ps (L0). With vctrl held in the loop's own deck the pump gives 134 uA a ps, as the pump
bench does (140 uA): the pump was not the cause.

**Fix (model and model_blocks).**
- The loop bench's model takes the kept band's curve from the loop bench's own line runs, with
  four more points on the step's path (v0, midway, vlock, vlock - 0.08 V).
- Params has c_slow and tau_slow, fitted to the node's admittance from 10 kHz to 100 MHz; the
  plant shares charge between vctrl and the slow capacitor each cycle.
- The pump's gain is read at vlock, held and free (vctrl on its own capacitor); both agree.

| attempt | run (schematic, ss_hot, 800 MHz) | n_model | n_tr | model_err_pct |
|---|---|---|---|---|
| 773d1af, C_loop 2 pF | CI | 72 | 102 | 29.4 |
| C_loop 3.4 pF, model unchanged | `--out build/work/loop/L0_ss_hot` | 117 | 151 | 22.5 |
| path points, no slow C | `--out build/work/loop/L1_ss_hot` | 143 | 154 | 7.1 |
| path points and slow C | L1's transistors, its params and the slow C (1.11 pF, 129 ns) | 166 | 154 | 7.8 |
| same, in the bench | `--out build/work/loop/L3_ss_hot` | 181 | 169 | 7.1 |
| same, tt | `--out build/work/loop/L6_tt` | 131 | 124 | 5.6 |
| same, ff_cold (no measured window yet) | `--out build/work/loop/L2_ff_cold` | 62 | 65 | 4.6 |

**Seen on the way.** The slow capacitor also sets when the logic's flag rises: in L1 the flag
rose at cycle 328 of 329 (logic_locked = 0) because the model without it put the error inside
the fine window 50 cycles early. The loop run's length now takes the model's entry into the
window (15 ps, the lock_window rows' lower bound) plus the flag's 16 reads.

**Since (open).** The agreement at ss_hot has sat at the limit: 19.4 % (n_model 191 against 161,
CI's run of 6458dc5), 18.6 % (191 against 161, `signoff sim ... loop --corner ss_hot` with the
calibration against the detector's trip) and 21.2 % (194 against 160, the same with the
corrector's overlap at code 0, build/work/me/loop2_ss_hot). Read side by side, the model starts
at -124.8 ps where the transistors start at -138.9 (its line at v0 comes from the model's own
runs at 50 % input; the loop's ck0 runs trimmed), tracks them within 2 ps to cycle 100, then
runs 2..4 ps behind to cycle 240 (-28.0 against -24.2 ps at cycle 140). The same parameters
without the slow capacitor settle in 150 cycles, 3.8 ps ahead at cycle 140: the slow capacitor
is the term that sets the tail, and its 1.11 pF behind 116 kohm is the schematic's. Not yet
found: what speeds the transistors' tail (the pump's gain under 30 ps, the line's gain near
vlock, the window comparator's kick on its input filter).

**After R23.** The window comparator now reads vctrl at its gate and the model has no slow
capacitor. The whole transistor loop (`make lock-corners` on 31d84a0) reads model_err_pct 17.6 %
at tt and 13.1 % at ss_hot (n_tr 130, n_model 147; 21.2 % before); ff_cold ran past the bench's
bound under load and gave no figure. CI's two-run form (settling run against the model, `signoff
sim loop` on 5eb94e0) reads 16.3 / 11.4 / 20.9 % at tt / ss_hot / ff_cold (n_tr 43 against
n_model 52 at ff_cold): the row stays on signoff/pending for ff_cold.

**The pfd's start (t_arm).** At ff_cold the transistors settled faster than the model (n_tr 43
against 52, 20.9 %), and at tt too (92 against 107, 16.3 %). The settling run starts 0.1 T
(125 ps) short, inside the pfd's t_arm (300 ps at tt, 240 at ff_cold): its first comparison
pumps dn for a whole cycle and lengthens the line by 40..57 ps at once (pfd-start-arm-late.md).
The model's pfd armed at the first fb edge, so its step started the plain way. The model now
has t_arm, measured by the loop bench on the corner's pfd (one transient a gap after the first
fb edge, 10 ps steps), and misses a ref edge sooner than that, as the transistors do. The
model's run length (n_model_long, the window's entry) comes from the same model.

| run (`signoff sim signoff/khutap.toml loop --corner C`, schematic) | t_arm | n_model | n_tr | model_err_pct |
|---|---|---|---|---|
| tt, 5eb94e0 (before) | (0) | 107 | 92 | 16.3 |
| ff_cold, 5eb94e0 (before) | (0) | 52 | 43 | 20.9 |
| ss_hot, 5eb94e0 (before) | (0) | | | 11.4 |
| tt, working tree of dcc9850, `--out build/runs_loop/new_tt` | 300 ps | 97 | 93 | 4.3 |
| ff_cold, same, `--out build/runs_loop/new_ff3` (not ended) | 240 ps | 38 (long run) | (43 on 5eb94e0) | (11.6) |
| ss_hot, same, `--out build/runs_loop/new_ss` | 390 ps | 137 | 131 | 4.6 |

The model bench (benches/model_blocks.py, `signoff sim model`) does not measure t_arm yet, so its
lock_cycles and step keep t_arm = 0.

On 8bb223a (the reference run back at the curve's point; the settling run and the model as
above), `signoff sim signoff/khutap.toml loop --corner tt,ss_hot,ff_cold -j 3` (schematic, load
2..5):

| corner | t_arm | n_model | n_tr | model_err_pct | bench minutes |
|---|---|---|---|---|---|
| tt | 300 ps | 97 | 92 | 5.4 | 18.5 |
| ss_hot | 390 ps | 137 | 132 | 3.8 | 18.5 |
| ff_cold | 240 ps | 38 | 43 | 11.6 | 25.7 |

model_agreement is met at the three corners and leaves signoff/pending; the issue's 10 % aim is
missed at ff_cold by 1.6 %.

## The model's start point when band 0 cannot reach 0.9 T (ss_hot, drawn loads)

**What failed.** CI's run of 1d9a0ca: model_err_pct 68.3 at ss_hot (n_model 234 against n_tr
139); 3.4 at tt and ff_cold. With the drawn loads band 0 at ss_hot is 1188 ps at its top measured
point (1.201 V), short of 0.9 T = 1125 ps, so the bench starts the loop there.

**Cause.** model.loop.step_response started such a case at 1.35 V, above the line's measured
points. The line's table holds its last value past 1.201 V, so the model's error stood still for
~90 cycles while vctrl walked down to the table, then settled as the transistors did.

**Fix.** The model starts where the bench does: the band's highest measured point still short of
T. From the same run's params (build/.../model/params.json of `signoff sim signoff/khutap.toml loop
--corner ss_hot` on b0e08b0): n_model 155 against n_tr 139, 11.5 %. tt and ff_cold start inside the
band and do not move.
