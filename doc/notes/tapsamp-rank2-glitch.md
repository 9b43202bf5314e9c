# tapsamp: rank 2 glitched low once a cycle, and the logic read it at ss_hot

**What failed.** In CI's run of 1d9a0ca the ss_hot settling run settled (spe 0.28 ps, vctrl
1.034 V) but the logic never left acquisition. Its settling deck, rerun with the sampler's nodes
saved, showed q5..q8 (taps high at ck0's rise) sagging to 1.42 V and dipping to 0.40 V for 50 ps
once a cycle. At ss_hot, 800 MHz, the dip ended 4 ps before clk_ctl's rise, so the logic's inputs
read taps 5..8 low about as often as high, and its run of good reads never completed. The RTL
alone, fed the same reads sampled away from the dip, reached tracking at clk_ctl cycle 30.

**Cause.** Rank 2 was a 9T TSPC flop. Its output qb floats while clk2 is low (y precharged,
both output devices off), and at clk2's rise the output N stack (MN4 on y, MN5 on clk2) pulls qb
down until y has discharged. clk2 rises over ~300 ps at ss_hot, so y fell late and qb followed to
0.40 V with no load on it (the loop's d_cosim bridge). The tapsamp bench hangs an inverter and 5 fF
on each q, which kept the same glitch at 1.56 V: the rows were met there. The dip falls at a fixed
phase to ck0 and clk_ctl is ckrx / 8, so where it lands on clk_ctl's edge moves with the corner
and the rate.

**Fix.** Rank 2 is a static master-slave flop (xschem/tapsamp_sff.sch: clocked-inverter master
and slave, each with a clocked keeper; qb from a static inverter). Its second phase clk2b comes
from a new inverter on clk2 (tapsamp_clkbuf y3), not from clki: a first try clocked it from clki,
whose extra 14.5 um of gates moved clki 32 ps later (257 -> 289 ps after ck0 at ss_hot) and lost
tap 5 at 40 % duty (pattern_40 0 at ss_hot; the rank-1 aperture is set on clki, tapsamp-aperture.md).
clk2b lags clk2 by one inverter; in each overlap only the value the slave already holds, or the
one it is about to take, can pass.

| | TSPC rank 2 | static rank 2 | run |
|---|---|---|---|
| q5 low / high over 10 ns, loop's ss_hot taps, no load (V) | 0.40 / 1.77 | 1.708 / 1.714 | a deck of tapsamp fed the settling run's ck0..ck8 |
| pattern 40 / 50 / 60, ss_hot / tt / ff_cold | 1 1 1 | 1 1 1 | signoff sim tapsamp at each corner |
| window early / late, ss_hot (ps) | 21.94 / 24.61 | 21.94 / 24.61 | the same |
| power at tt / ss_hot / ff_cold (mW, budget 0.45) | 0.429 / 0.389 / 0.469 | 0.445 / 0.403 / 0.488 | the same |

Runs: `signoff sim signoff/khutap.toml tapsamp --corner C` on 50f1474 and on its working tree with
the static rank; the replay deck was written in the run folder from the settling raw file and is not
kept.
