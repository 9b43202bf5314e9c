# line bench: 32 minutes at ff_cold (open)

**What failed.** The line bench took 32.59 minutes at ff_cold in CI 126550e on this machine
(11 at tt, 9 at ss_hot) and 6..8 a mismatch sample at ff_cold. The aim is 12 a corner and 3 a
sample.

**Where the minutes go.** One point of the range deck (band 0 at vtest, 800 MHz, 15.95 ns),
`ngspice -b` on a copy of the deck of `signoff sim signoff/khutap.toml line --corner ff_cold
--samples 0 -j 1` on 2126a71, `rusage all`:

| part | seconds |
|---|---|
| load (expansion 4.1, parsing 1.8) | 5.0 |
| reset | 2.2 |
| operating point (dynamic gmin stepping converges, 407 iterations) | ~3 |
| transient: 1046 timepoints, 67 rejected, 11693 iterations | 76.3 |

- The transient is 90 % of a point; 24 points and the lock's 2..4 run one each.
- ff_cold takes 11.2 Newton iterations a timepoint. The first 5 ns of the same point (one
  `ngspice -b` a deck, beside six other runs on 8 cores):

| deck | iterations a timepoint | timepoints | seconds |
|---|---|---|---|
| as run, ff_cold | 11.1 | 337 | 21.4 |
| ff fets at 27 C | 5.4 | 256 | 7.9 |
| tt fets at 27 C, 1.8 V | 5.0 | 256 | 7.5 |
| without tapdum | 5.8 | 264 | 12.1 |
| the line and tapdum alone | 9.9 | 352 | 8.3 |
| the line and the interp alone | 5.2 | 270 | 6.0 |
| the line alone | 4.8 | 302 | 2.9 |
| 1 fF on each of tapdum's outputs | 6.7 | 263 | 13.7 |
| 0.1 fF on each | 11.1 | 335 | 23.5 |
| method=gear | 5.1 | 474 | 16.6 |

- Cause of the cold's cost: tapdum's eight inverters drive outputs o1..o8 that carry only their
  own drains. At -40 C each edge on them takes ~10 Newton iterations; tapdum is 16 of the deck's
  936 transistors and ~43 % of its transient at ff_cold.
- 1 fF on each output is not a cut the bench may make: point 0 read Td 665.2 against 663.8 ps
  and gaps up to 3.3 ps apart, band 1 at vtest 1073.9 against 1075.6 ps. What the dummies'
  outputs carry is blocks/tapdum.spice's to say.
- xmu 0.45 and 0.3 were slower (33 and 32 s). itl4 4 changed nothing.

**Tried, not kept: `alter` in place of alterparam and a reset.** One load a deck, each point
altering vvc, the two buffers' gains, the band pins and the clock's pulse. 20 of the 24 range
points and the first lock point read the same edges, duties and power to 0.0000 ps. The four at
0.35 V, 400 MHz, each run right after the same band at 0.35 V, 800 MHz, did not: band 0 read
1214.7 against 1209.7 ps (gaps up to 2.8 ps, duty 0.30 %), band 2 3027.5 against 3026.9, bands 1
and 3 within 0.1 ps. Without a reset the op's gmin stepping starts from the run before's last
state, and band 0's slow end moves overlap_b01 from 32.5 to 33.0 %. A reset costs 2..4 s of a
~80 s point, so the deck keeps it (the interp bench saw the same, interp-bench-minutes.md).

**Kept.** The deck's includes come from deck.header_lines, as every other bench's, so a change
to the header there reaches this bench; the deck is the same line for line.

**Runs.** Before: `signoff sim signoff/khutap.toml line --corner ff_cold --samples 0 -j 1 --out
build/sim-line-ff-base` on 2126a71, load 7..8 on 8 cores. Its ngspice was held stopped for 12
minutes of probes; the range deck took 31.2 minutes without them (78 s a point), and signoff
ended the run at its 45 minutes in the lock deck. Its range figures, read again from its raw files:
td_vtest_b0 663.8, td_vstart_b0 644.0, release_step 50.2, min_delay 640.7, max_delay 3820.1 ps,
overlap 32.5 %, pass_vmin 0.350 V in every band and rate but b3 at 800 MHz, 1.217 V; band 2 kept.
Its lock deck, run again by 2126a71's benches/line.py on those raw files (1.98 minutes, one deck of
two points): spacing_err 3.74 ps (tap 8), vctrl_lock 1.1931 V, kdl 0.597 ns/V, drift 0.73 %,
power 4.830 mW; 33.2 minutes in all.
With `alter`: `--out build/sim-line-ff`, sim_minutes 33.23 at the same load (range deck 30.9);
every figure as before but span_b0 1.896 (1.888), kdl_b0 0.574 (0.569) and overlap 33.0 %.

**Open.** 12 minutes at ff_cold needs the transient ~2.7x cheaper. What the bench could cut
exactly (resets, loads) is ~5 %. The cold's extra Newton iterations are tapdum's unloaded
outputs, ~43 % of the transient; they cost every deck that holds tapdum at ff_cold (interp,
model, loop) the same way.
