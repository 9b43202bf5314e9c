# model: no bias pole at ss_hot, 400 MHz, on the 21:00 tree

**What failed.** Model bench, ss_hot, 400 MHz, twice (`--out build/work/loop/M_ss_hot_400`,
`M2_ss_hot_400`): "the line's delay does not settle after a vctrl step". After the 0.85 to
0.75 V step the delay read 1658, 1667, 1681, 1691, 1705 ps: still rising ~12 ps a cycle. The
19:21 tree read 1659..1694 ps and a 6.2 ns pole (m2_ss_hot_400). tt 400 MHz now reads
1292, 1308, 1320, 1316, 1334 ps, and the cycle-to-cycle alternation gives a 24 ns pole.

**Cause.** At 400 MHz the step run reads five cycles, 12.5 ns, after the step. The line's
per-cycle delay now alternates by a few ps, so the ratio of cycle-to-cycle moves can't find
the pole. pole() now falls back to fitting the approach itself, and it still fails when the
fit needs more than 100 ns.

**Fix (not made).** Read the step over 8 or more cycles at 400 MHz, on two-cycle means.

**Fix (benches/model_blocks.py, bias_pole).** The pole is read by AC, not from a step: vctrl
carries the AC source in the line deck, and one AC run (1e5..1e10 Hz, ten points a decade,
band 1, vctrl 0.8 V; the loop bench's band and vlock in measure_for_loop) reads v(xk.xvcdl.vbp).
bias_tau = 1 / (2 pi f_3dB), f_3dB where |vbp / vctrl| falls 3 dB below its low-frequency value.
The response is one pole (-0.38 at DC, 45 degrees at f_3dB) with a feedthrough (0.012) far above
it. The run costs about 3 s, against 14 cycles of the stepped point at 800 MHz.

| run (schematic, model bench) | 400 MHz | 800 MHz |
|---|---|---|
| ss_hot, step fit, before (`--out build/mb/base_ss_hot_F`) | 6.51 ns | 7.13 ns |
| ss_hot, AC on vbp (`--out build/mb/new1_ss_hot_F`) | 5.70 ns | 5.70 ns |
| tt, AC on vbp (`--out build/mb/final_tt`) | 4.84 ns | 4.84 ns |
| ff_cold, AC on vbp (`--out build/mb/final_ff_cold`) | not run (stopped) | 4.13 ns |

Each run is `signoff sim signoff/khutap.toml model --corner C --at fin_mhz=F --out ...`; final_tt and final_ff_cold ran both rates in one run (no --at). The AC
reads the bias with the clock stopped; the step read it under switching, where each stage's np
kick loads vbp, and read 14..25 % longer. The AC figure does not depend on the rate, so the model's
cycle count no longer grows with a fit to a few alternating cycles.
