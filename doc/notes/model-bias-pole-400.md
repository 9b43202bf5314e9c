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
