# vcdl: the line ate the high pulse at 40 % duty

What failed: in the loop at tt, 800 MHz, 40 % input duty, vctrl at vtest (1.24 V), ck0's high pulse was
380 ps (band 1) and 320 ps (band 2) for a 485 ps input, and every stage took more: band 1 ck8 ~210 ps,
band 2 gone by ck4. The first line bench ran 50 % duty, where the narrow phase is as wide as the other.
Reproduced on the line alone (first cut, band 2, 1.24 V, 40 %): ck0 30 %, ck4 28 %, ck8 22 % duty.

Cause (three, one dominant):
1. The band caps hung from out through an NMOS switch (out - switch - cap - vss). An NMOS passes a high
   level only to vdd - Vt (~1.25 V with body effect), so a rising edge charged the cap from 0 to 0.9 V
   at the tap's crossing, a falling one discharged it only from ~1.25 V to 0.9 V: every rising edge was
   ~2.5x as loaded as every falling one, in every band with a cap on (none in band 0).
2. The pseudo-differential wiring (ck_k from ckb_(k-1)) does not invert the pair: the edge that ends the
   high pulse is a pull-down on the tapped rail at every stage, so a rise/fall mismatch does not cancel
   over two stages as in a plain inverter chain. The tapped rail carries the taps' load and the other
   one does not, so (pull-up delay - pull-down delay) x (load difference) adds up stage by stage; with
   slow edges the narrow phase then stops reaching the rail and is eaten faster (ISI).
   The cell's pull-up was also weaker than its pull-down: the N mirror runs ~1.6x the P (8:1 on a W 1
   diode) and the standard-Vt P switch turns on late on a slow falling input.
3. The splitter's always-on transmission gate (P 0.5 / N 0.5) passed rising edges 24 ps later than the
   inverter on the other rail, so the input stage started every high pulse late.

Fix (no device added, 194 MOSFETs as before):
- vcdl_cell: band caps switched at their bottom plate (out - cap - switch - vss). The on switch has
  Vgs = vdd on both edges, so the cap swings 0..vdd with out and loads both edges equally. The caps now
  act on the full swing, so they were cut to keep the band steps: C0 2.35 -> 1.8 um, C1 3 -> 2.9 um,
  C2 3.7 -> 3.1 um (sides).
- vcdl_cell: starve P 16 -> 20 um (10:1 on the bias diode, matching the N mirror's real current at low
  vctrl), switch P 3 -> 4.5 um (pull-up equal to pull-down at vtest); vcdl_xc starve P 8 -> 10 um (still
  1/2 of a cell); the stage-9 dummy P gates follow (4.5 um).
- splitter: transmission-gate P 0.5 -> 2 um, so ind rises and falls with inb.

Result (benches/line.sp, tt, schematic, duty of ck0 / ck4 / ck8 for a 40 % input at 800 MHz):
band 1 at 1.24 V 39.2 / 38.8 / 38.6 % (first cut ~30 / 28 / 17 %); band 2 at 1.24 V 38.3 / 36.5 / 33.6 %
(first cut 30 / 28 / 22 % on the line bench, lost by ck4 in the loop). 60 % input: bands 0..2 at 1.24 and
1.35 V within 1.2 % at every tap. 400 MHz 40 %: every band at 1.35 and 1.24 V within 1.3 %.

Still open:
- Pulse lost where the narrow phase is shorter than ~2.2 stage delays: at 800 MHz band 3 at every vctrl
  (Td 1.88..2.5 ns) and band 2 at 0.6 V (2.44 ns); at 400 MHz 50 % band 3 at 0.35 V (the first cut passed
  it at 3.7 ns). A full 0..vdd edge of a starved stage takes ~2 stage delays, so a shorter phase never
  reaches the rail. The target (pass to Td = 2.2 T, a phase of 1.45 stage delays) needs sharper edges than
  one starved inverter a tap gives; a cross-couple at full cell strength did not help (tried).
- At low vctrl the pull-up is still ~20 % weaker (N mirror ratio): 800 MHz 40 % at 0.6 V gives ck8 35.4 %
  (band 0) and 28.2 % (band 1). Next step: starve P 20 -> ~26 um, or MNS 8 -> ~6.5 um, and recheck vtest.

**Second step (in the loop).** With the fix above, the loop's own line (all its loads, the
corrector's stand-in passing 39 % duty, band 1, runs of twelve cycles from an operating point,
tt) still narrowed the high pulse at low vctrl: ck0 / ck4 / ck8 duty 33 / 23 % / lost at 0.79 V,
and lost by ck2 at 0.6 V. The starve P was the lever: at 26 um, 0.79 V passed (36 -> 31 %);
at 34 um, 0.7 V passed (37 -> 30 %); at 42 um, 0.7 V read 39.5 -> 42.4 % and 0.6 V 39 -> 41 %
(slight widening); at 50 um, 40 -> 45 %. Fix: starve P 40 um in vcdl_cell (20x the bias
diode) and 20 um in vcdl_xc (still half a cell's). The line is faster for it: Td at 0.6 V in
band 1 fell from ~1245 to ~1160 ps, so 800 MHz locks lower in band 1 (~0.55 V at tt).
