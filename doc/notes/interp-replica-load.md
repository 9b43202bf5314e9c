# interp: replica stages too heavily loaded (first cut)

What failed. First cut: one vcdl_cell a path driving eight blend units of 0.5/1.0 um, 3-level TG tree of
0.5/1.0 um throughout. benches/interp.sp, tt, 800 MHz: vctrl 0.8 V band 0, dnl_lsb = 0.64 over 64 codes
(0.37 over the first 16); vctrl 0.45 V band 0, dnl_lsb = 3.15, not monotonic (step 7 -> 8 of -2.15 LSB).
The replica output (ea) fell over ~500 ps and did not reach vss before it rose again; the tree output
(ma) rose over ~300 ps.

Cause. The eight blend inputs (8 x 1.5 um of gate, ~22 fF) weighed ~3..5x what a line tap drives, so a
replica on the line's bias slewed 3..5x slower than the line and, at low starve current, never finished
its swing inside half a cycle. The tree's 0.5/1 um levels 2 and 3 added RC for no gain (no tap sees them).

Fix. Minimum blend units (0.42/0.84 um stacks, ~10 um of gate a side); two vcdl_cell in parallel a path
(twice the current and twice the band caps, so each copy sees about one tap's load and band steps scale
as in the line); tree levels 2 and 3 at 1/2 um. After it: dnl_lsb 0.28 (vctrl 1.1 V band 1) and 0.36
(vctrl 0.45 V band 0), first 16 codes, monotonic. Cost: 14 MOSFETs (206 in all).
