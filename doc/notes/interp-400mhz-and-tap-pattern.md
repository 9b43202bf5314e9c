# interp: DNL over 0.5 LSB on the full 64 codes (open)

What failed. benches/interp.sp, tt, ideal taps, vctrl 1.1 V (a plain chain of vcdl_cell gives ~160 ps a
stage in band 1 and ~340 ps in band 2 there; the line itself was not run):
- 800 MHz, band 1: dnl_lsb 0.60, monotonic. Inside each tap interval the steps are 0.95..1.12 LSB; the
  step across the tap boundary (8k+7 -> 8k+8) is 0.40..0.85 LSB and depends on k with period 4
  (k = 2, 6: 0.40; k = 3: 0.85). Same with a 5 ps max step (not a time-step artifact) and with the select
  pins driven stiff (not select-line bounce).
- 400 MHz, band 2: dnl_lsb 0.54, monotonic; steps fall from 1.43 to 0.71 inside each interval.
- 800 MHz, band 0 at vctrl 0.45 V: dnl_lsb 0.76, monotonic (boundary steps 0.24..0.69).

Cause (as far as found). (1) The k-pattern: ckA -> ma, ckB -> mb and ma -> ea differ by up to ~6 ps
between tree halves (taps 0..3 vs 4..7) in the measured path delays; the per-position delay of the
3-level TG tree is not equal in practice, though the trees are built alike. Not yet traced to a device.
(2) At 400 MHz the shorted output keeps its 800 MHz time constant while the spacing doubles: out no
longer integrates the two edges and the phase curve bends (the replica tracks the band, out does not).

Fix tried, not yet adopted (9..16 codes only): band caps on out (kit NMOS switches on bt0..bt2 into
cap_mim_m3_1, ~20/40/40 fF): 400 MHz band 2 first 9 codes 0.43 -> 0.29 LSB; 800 MHz band 1 first 16
codes 0.33 (boundary 0.73 -> 0.67, slightly worse: band 1's out cap should be smaller). Next: size the
out caps per band, trace the tree-half delay (try a 1-level decoded 8:1 switch), rerun all 64 codes.

Later (same deck, run from /work/main with the vcdl leaves as rebuilt at hand-off, whose cell is now
2x wider (3/1.5 um, 16 um lvt starve P) and whose bias changed): 800 MHz, vctrl 1.1 V, band 1:
dnl_lsb 0.70, monotonic 1, power_mw 0.53. The two-copies-a-path replica and vctrl = 1.1 V were chosen
for the earlier 1.5/0.75 um cell; with the wider cell one copy a path likely matches a tap's load, and
vctrl must be re-found where the line gives Td = T. Not yet redone.

After the no-toggle fix (interp-no-toggle.md: tree buffers, one replica cell a path, wider blend P),
benches/interp.sp now drives interp from the real line (vcdl, loop loads, obuf -> 250 fF). tt, 800 MHz,
40 % input, band 1, vctrl 0.60 V: td_ps 1172 (78 ps short of T, not the row's T + 25 ps), dnl_lsb 1.18,
monotonic 0, power_mw 0.56, duty ck0 40.1 % / out 38.6 %. The seven steps inside each tap interval are
uniform (~20..22 ps, ~1.1 LSB) whatever the interval; the eight intervals themselves run 135..168 ps
(and 210 ps across the wrap, the line being short), so the boundary steps absorb it: 15 -> 16 +2.5 ps,
23 -> 24 -3.6 ps, 47 -> 48 +1.7 ps, 55 -> 56 -1.2 ps. Cause: the blend's steps do not scale with the
interval (ea/eb edges ~80..100 ps, faster than a tap spacing, so the curve saturates toward the later
edge), plus the line's own tap-spacing spread. Next: rerun at Td = T + 25 ps (~0.54 V), then slow ea/eb
(more load on the replica, or the out band caps tried above) so the steps scale with the interval.
