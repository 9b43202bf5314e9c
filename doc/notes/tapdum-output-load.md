# The tap dummies' outputs: bare, they rang past the rails

**What failed.** Every deck with the tap dummies (blocks/tapdum.spice) ran about twice the
Newton iterations a timepoint at ff_cold: the line bench took 33 minutes there against 11 at
tt. The dummies' outputs o1..o8 carried only their own drains, and at -40 C each tap edge kicked
them through the gate-drain capacitance to -0.08 and 1.99 V on a 1.89 V supply
(doc/notes/line-bench-minutes.md, interp-bench-load-cut.md).

**Cause.** A dummy copies the input of a buffer on ck0 (the sampler's clock buffer, the pfd's
input buffer), but not that buffer's load. No drawn buffer has a bare output: its next gate and
wire hold it.

**Fix.** Each dummy's output carries 4 fF (the half-size one on ck8 2 fF), the copied buffer's
next gate and wire, estimated; benches/line_loads.spice's copies for the line alone carry the
same. The taps now see the Miller charge of a loaded stage, as ck0 does.

| figure, ff_cold (line bench) | bare outputs | 4 fF |
|---|---|---|
| minutes | 33.2 | 10.8 |
| band 0 at vtest / vstart, ps | 663.8 / 644.0 | 659.7 / 644.9 |
| release step, ps | 50.2 | 48.5 |
| line_min_delay / line_max_delay, ps | 640.7 / 3820.1 | 649.0 / 3814.8 |
| band_overlap, % | 32.5 | 31.7 |
| tap spacing error (no mismatch), ps | 3.74 | 4.05 |
| vctrl at lock, V | 1.1931 | 1.1908 |
| ck0 / ck8 duty, % | 45.81 / 46.54 | 45.89 / 46.75 |
| power, mW | 4.830 | 4.830 |
| pass_vmin, every band and rate | 0.350 V, b3 at 800 MHz 1.217 | the same |

Bare: `signoff sim signoff/khutap.toml line --corner ff_cold --samples 0 -j 1` on 2126a71
(line-bench-minutes.md). 4 fF: the same on 95e95e8's tree with this change, beside six other
runs. The same band 0 point read 5 ps apart with only the operating point's starting state
changed (line-bench-minutes.md), so moves of a few ps here are at the bench's own resolution.

One held point of the whole deck at ff_cold (the loop's calibration, code 0, `ngspice -b` on its
deck with the fingers merged): transient iterations 10617 -> 5431, transient 58.7 -> 30.7 s;
ckout's duty 47.42 -> 47.84 %.
