# interp bench: the sampler and the pfd as loads only

**What failed.** CI 126550e (extracted line, this machine): the interp bench ran past its 40
minutes at ff_cold, 400 MHz, and took 37 at ff_cold 800 (op 11.3, sweep 26.6). The aim: at most
12 at ff_cold 400.

**Where the minutes go.** The bench's deck is the line, the pfd, the sampler, tapdum, the
interpolator and obuf: 942 transistors. One held point at ff_cold 400 MHz, band 3, 0.5466 V,
10 ns at 50 ps (build/prof, `rusage all`, this machine beside five other runs):

| deck | transistors | load, expansion, parsing, s | op, s | 10 ns, s | timepoints | Newton a timepoint |
|---|---|---|---|---|---|---|
| the bench's (2126a71) | 942 | 6.2 | 11.7 | 31.1 | 481 | 9.9 |
| sampler and pfd cut | 648 | 5.3 | 12.0 | 23.6 | 495 | 9.7 |

- A load costs 5..6 s on this deck, not the whole top's 31: the reloads are not the cost.
- The sweep is 265 cycles of 2.5 ns at ~120 timepoints a cycle, bound by the edges more
  than by the 25 ps step.
- ff_cold doubles Newton's work. 5 ns of the line alone: 4.4 iterations a timepoint at ff_cold,
  4.9 with the same loads at tt. With tapdum alone added, 8.3 at ff_cold; the sampler's
  or the pfd's first stages add ~1 each. tapdum's outputs carry no load: they swing past the
  rails (-0.08..1.99 V at 1.89 V) on each tap edge. Not the integration method: gear gave 5.7
  iterations over 1.5x the timepoints.

**Change.**
- The sampler and the pfd enter as loads (khutap/tapload.py). Kept: everything a tap drives
  and the next gates (sampler clock buffer, rank 1, the window's buffers, drivers and
  resistors; the pfd's two input buffers), and their wires. Dropped: the sampler's rank 2,
  arbiters and holders, the pfd's flops, reset and arming (held cleared here). -294
  transistors. A drawn block has none of those instances and is kept whole.
- Their supplies then draw for the kept stages alone: power_pfd_mw and power_tapsamp_mw are no
  longer printed (no row reads them).
- The band search runs from band 3 down and stops at the first band short of T, the band the
  loop keeps (Td grows with the band; checked on the points run, else all four as before).
  ff_cold 400 MHz: 1 point, not 4. At 800 MHz tt it is 4 as before.
- The deck's includes come from deck.header_lines, so a merge of the drawn line's fingers
  there reaches this bench.

**Runs.** Before: `signoff sim signoff/khutap.toml interp --corner tt --at fin_mhz=800 --out
build/sim-interp-tt800-before` (2126a71). After: the same, `--out build/sim-interp-tt800-after`
(working tree on 2126a71). Same machine, same load (five other runs).

| figure, tt 800 MHz | before | after |
|---|---|---|
| op + sweep, minutes | 4.31 + 11.16 = 15.5 | 3.83 + 8.15 = 12.0 |
| band, vctrl, V | 0, 0.5715 | 0, 0.5715 |
| line points, ps | 1923.8 1584.2 1367.0 837.0; 1449.7 1310.0 1239.0 1277.2; 1265.1 1307.0 | the same but band 1: 1366.6 |
| out_phase_ps, td_ps | 1218.3, 1275.92 | 1218.2, 1275.91 |
| dnl_lsb (code), monotonic | 0.4352 (55), 1 | 0.4332 (55), 1 |
| step min..max, inl, LSB | 0.5648..1.2438, 1.0321 | 0.5668..1.2381, 1.0204 |
| duty_spread_pct, own | 3.1186, 2.5943 | 3.1299, 2.5980 |
| duty min..max, ck0, ck8, % | 50.675..53.794, 47.634, 48.972 | 50.672..53.802, 47.634, 48.971 |
| replica slews, ps | 330.4 318.8 330.1 396.9 | the same |
| power vcdl, interp, obuf, tapdum, mW | 2.9224 0.8878 1.2051 0.0531 | the same |

The cut moves dnl 0.002 LSB, the spread 0.011 %: within 0.02 LSB and 0.1 %.

At ff_cold 400 MHz, `signoff sim signoff/khutap.toml interp --corner ff_cold --at fin_mhz=400
--out build/sim-interp-ff400` (working tree on 2126a71, beside five other runs): 8.27 + 26.24 =
34.5 minutes; 2126a71 ran past 40 in CI 126550e, so there is no before.

| figure, ff_cold 400 MHz | 708cc13 |
|---|---|
| band, vctrl, V | 3, 0.6950 |
| line points, ps | 1502.2 (1.217 V); 3820.7 2362.7 2580.9 2523.3 (0.350 0.735 0.682 0.695 V); 2460.4 2592.8 (0.710 0.680 V) |
| td_ps, out_phase_ps | 2524.80, 1343.9 |
| dnl_lsb (code), monotonic | 0.2906 (46), 1 |
| step min..max, inl, LSB | 0.7094..1.2745, 0.6164 |
| duty_spread_pct, own | 2.7163, 2.5390 |

The cut at ff_cold: the settled points on 2126a71's deck (its script, this run's header and
netlists, build/prof) read 2456.46 and 2587.64 ps at 0.710 and 0.680 V, 4.0 and 5.2 ps
shorter than the cut deck's; vctrl for T + 25 ps there is 0.6941 V, 0.9 mV below. The bench
holds Td, not vctrl, so the sweep runs on the same Td; its figures on the whole deck at ff_cold
400 are not measured (about 45 minutes). At tt 800 the same points agree to 0.4 ps.

**Left.** Not met: 34.5 minutes against 12. The sweep is 26 of them: 265 cycles of the cut deck
at ~9.7 Newton iterations a timepoint. Next, by size: tapdum's unloaded outputs double Newton's
work at ff_cold (a question for tapdum, not the bench); the drawn line's fingers merged (265 ->
166 transistors, deck.header_lines); taps recorded once a tap pair (8 states: the taps' load
moves with the tree's path, not with the blend's weights) and replayed into the interpolator
alone for the 64 codes, to be measured against this run.
