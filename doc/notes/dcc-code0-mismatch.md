# dcc: under mismatch the chains' own width errors open a dead zone at code 0 (partly open)

**Failed.** Trim bench at ss_hot, 800 MHz, 40 % in (schematic, integrator's build/work/dcc6/ss_hot):
sample 1 trimmed to 52.76 % (row duty_trimmed_mismatch, 48..52). Its SAR read ckout at 49.27 % at
pol 0 code 0 and 52.24 % at pol 1 codes 1 and 2, and kept pol 1 code 0.

**Cause.** The gap (pol 1 against pol 0 at code 0, ckd, same input, T/250 steps;
build/work/dcc4/gap.py, the curve bench's "same" decks on each sample's header) runs
-77..+39 ps over the 8 samples (+38.9 ps in sample 1), against -6.6 ps with no mismatch.
It is neither the followers nor the pol gates. Edge by edge (build/work/dcc4/stvar.py, pol 0):

| | mean | sigma over 8 samples |
|---|---|---|
| one dcc_vinv stage, high-phase change | +-53 ps, alternating | 3..6 ps |
| a restorer | -34 / +54 ps | 2..2.6 ps |
| a whole chain (22 stages) | +5..+16 ps | 17..19 ps |

Each starved stage's rise and fall differ by ~55 ps; its P and N Vt mismatch (about 20 mV each
at these sizes) moves that difference by a few ps, and 22 stages add up. The AND keeps the
narrower of the two chains: pol 0 gets -min(e_a, e_b) and pol 1 +min(...), so the gap is about
-2 min(e_a, e_b) with sigma ~40 ps, on either side.

Hazard met on the way: a deck run outside signoff without its .spiceinit (ngbehavior=hsa) draws a
different mismatch for the same seed. Copy signoff's .spiceinit into a scratch deck's folder.

**Attempts** (gap at ckd, ss_hot; sample 0 = no mismatch; run folders under build/work/dcc4):

| attempt | sample 0 | samples 1..8 | run |
|---|---|---|---|
| built block (dcc_rsta P 0.595) | -6.6 ps | -76.9..+38.9 ps | base |
| dcc_rsta P 0.70 | -31.3 | -101.3..+15.7 (1, 4, 5, 6, 8) | rA70 |
| dcc_rsta P 0.80 | -49.2 | -118.9..-1.3 | rA80, after |

**Fix (as far as it goes).** Half A's restorer P 0.595 -> 0.8. Both chains now widen the high
phase, so pol 1 starts under pol 0 at code 0 (an overlap, not a dead zone). The SAR runs through
an overlap; it fails only inside a dead zone. The overlap centres the spread; it does not shrink it.

Gap at ckd over the 8 samples, before -> after:

| corner | before | after |
|---|---|---|
| ss_hot | -76.9..+38.9 ps | -118.9..-1.3 ps |
| tt | -29.1..+37.1 | -58.0..+7.2 |
| ff_cold | -21.8..+16.9 | -36.8..+1.3 |

Trim bench after the change (`signoff sim signoff/khutap.toml dcc --corner C -j 6`), schematic:

| corner | duty_trimmed_mismatch | before (dcc6) | run |
|---|---|---|---|
| ss_hot | 50.45..50.91 % (all pol 0) | 50.33..52.76 % | t1 |
| tt | 49.86..50.17 % | 49.59..50.09 % | t1tt |
| ff_cold | 49.19..49.75 % (all pol 1) | 49.51..49.75 % | t1ff |
| ss_hot, `--seed 2` (8 other draws) | 50.50..50.88 % (all pol 0) | not run | t2s |

dcc power at tt 0.969..0.990 mW (was 0.965..0.993). Curve bench, no mismatch: at ss_hot
pulse lost from pol 1 code 232 (as before), s_max pol 0 508 ps (535), lsb_ps 9.7 (26.8),
monotonic 1 (0) (runs c1, c0). At ff_cold s_max 247 / 218 ps, pol 1 / 0 (248 / 226), lsb_ps 5.2
(7.1), monotonic 0 (1): s at pol 1 dips 1 ps from code 112 to 120 (runs c1ff, c0ff).

**Left.** |gap| <= 3.75 ps (dcc_code0) under mismatch needs the chains' width sigma ~10x lower:
balanced, larger starved stages (sigma goes as 1/sqrt(area), power with it) or fewer stages.
At tt, samples 1 and 5 keep dead zones of 5..7 ps at ckd. The row stays pending.
