# dcc: at ff_cold the output high time alternates cycle to cycle, so s(code) reads non-monotonic (open)

**Failed.** `signoff sim signoff/khutap.toml dcc --corner ff_cold --samples 0 --at fin_mhz=800
--at duty_in=40` (schematic, no mismatch): monotonic = 0, lsb_ps = 12.98 (codes 192..200), s at
codes 16/24 = 6.11/5.71 ps and 136/144 = 103.23/103.20 ps. The dcc output's high time in one point's
last nine cycles, code 136: 598, 598, 602, 613, 601, 614, 604, 612, 604 ps (the input's: 487 ps each
cycle); at code 16 it stays within 3 ps. tt and ss_hot read monotonic with the same bench.

**Cause.** Not found yet. The swing grows with the code, so it sits in the replica chain or its
supplies (a period-2 pattern: each domain feeds stage i of both halves, whose edges land half a
period apart); the bench's five-cycle mean then lands a few ps off at random codes.

**Fix (not made).** Find the period-2 source (probe vrr0..vrr7 and the follower gates at code 136);
the bench may then average more cycles a point.
