# vcdl: bands 0 and 1 overlap by 5.7 % at ff, 1.89 V, 105 C

**What failed.** The specification asks for 10 % band overlap at every corner. At ff, 1.89 V,
105 C (res and cap low) band 0 is at its narrowest (1.58x over 0.35..1.35 V). The drawn line of
d349b79 reads band 0 at 651.5 / 1030.5 ps (1.35 / 0.35 V) and band 1 at 1009.0 ps at 1.35 V
there: an overlap of 5.7 %. The crossings configuration had read 10.9 %.

**Why the bench read 10.9 %.** The line bench ran every band end as one transient at T/50 (50 ps
at 400 MHz) and read two cycles from 12 ns. Each band end below is a deck run at ff, 1.89 V,
105 C on the extracted line, 45 ns from its operating point.

| band end | 50 ps step | 20 ps | 10 ps | 5 ps | 2 ps |
|---|---|---|---|---|---|
| band 0 at 1.35 V, ps | 677.4 | | 653.4 | 651.5 | 650.9 |
| band 0 at 0.35 V, ps, last cycle | 1022..1074 cycle to cycle | 1035.6 | 1031.5 | 1030.5 | 1030.2 |
| band 1 at 1.35 V, ps | 1020.7 | | 1010.3 | 1009.0 | |

- At 50 ps the 0.35 V end jumps by up to 34 ps from one cycle to the next. The 12 ns read caught
  1061 ps there.
- At 5 ps the 0.35 V end rises over the first cycles, from 1008.9 ps in cycle 1 to 1030.5 ps. It
  moves less than 1 ps a cycle only from cycle 8 on.
- With the fingers kept as drawn, the same decks at 5 ps read the same ends within 0.1 ps
  (1030.5, 651.5, 1009.0). The netlist is not the difference; the step and the read are.

**Bench fix.** Each band end at 400 MHz is now held from its operating point at a 5 ps step.
- It runs 8 cycles (1.35 V) or 16 (0.35 V) past ck8's first edge.
- The delay is read each cycle (khutap.line.held_delay) and the last cycle stands.
- If the last three cycles move 1 ps or more a cycle, no delay is printed, and the row is not
  measured.
- The 800 MHz ends, the band search and the lock point still run at T/50 from 12 ns (below).

With the fix, `signoff sim benches/crossings.toml line --corner ff_hot_1v89` reads 5.7 % on
d349b79's line: band_overlap fails.

**Cause.** Band 1's step over band 0 is the 3.8 um MIM (XC0) behind its 1.5 um series switch:
1.55x at 1.35 V at that crossing. It needs to be no more than 0.9 x 1.58 + 0.1 = 1.52x for 10 %.

**Fix.**
- XC0 goes from 3.8 to 3.5 um. Band 1's step over band 0 falls by about 10 % at every corner
  (at vtest, 800 MHz: 529 -> 472 ps at tt, 661 -> 595 at ss_hot).
- XC1 goes from 2.0 to 2.4 um, so that bands 2 and 3 keep their total MIM. At 2.45 um the bottom
  plate's via2 moved next to bt2's m2 track (met2.2), so 2.4 it is.
- Band 2 at 0.35 V, 800 MHz, ff_cold: 2732 ps, against 2742 before. It still passes.
- Layout: layout/vcdl.tcl's capW, the same script. Zero DRC errors and an LVS match
  (`signoff run signoff/vcdl.toml --only drc,lvs,pex`). The cell is 148.0 x 27.9 um,
  4129.3 um2, with 888 fF of wiring (894 before).

**Trials on the way** (decks at 5 ps, the extraction of d349b79 with the MIM sizes edited):

| XC0 / XC1, um | band 1 at 1.35 V, ff 1.89 V 105 C | overlap there | band 1 at vtest, tt, 800 MHz (kept band 0 needs > 1250) |
|---|---|---|---|
| 3.8 / 2.0 | 1009.0 | 5.7 % | 1360.1 |
| 3.6 / 2.0 | 985.3 | 11.9 % | |
| 3.5 / 2.5 | 973.7 | 15.0 % | 1306.5 |
| 3.4 / 2.6 | 962.3 | 18.0 % | 1289.3 |

3.5 um puts the ff crossing's overlap and tt's margin to T about equally far from their bounds.

## Results

The line extracted from layout/vcdl.tcl, band ends held. Before: d349b79's line
(blocks/vcdl.spice and layout/vcdl.tcl as they were) with the held bench in its first form,
which stopped at tt's band 3 at 0.35 V (below). After: 8681fe1. Locked corners:
`signoff sim signoff/khutap.toml line --corner C --samples 0`; ff, 1.89 V, 105 C and ss_cold:
`make crossings` on 8681fe1 (`signoff sim benches/crossings.toml line --corner C` before).

| figure | tt before / after | ss_hot before / after | ff_cold before / after | ff 1.89 V 105 C before / after | ss_cold after |
|---|---|---|---|---|---|
| band_overlap (>= 10 %) | 30.2 / 37.5 | 25.3 / 32.7 | 32.2 / 39.6 | 5.7 / 15.5 | not read |
| min_delay (<= 1190 ps) | 791.1 / 790.5 | 993.4 / 992.7 | 633.0 / 632.6 | 651.5 / 651.0 | 1063.4 |
| max_delay (>= 2625 ps) | 4861 (T/50) / 4876.7 | 5769.1 / 5745.3 | 3835.2 / 3811.1 | 3020.2 / 3005.2 | not read |
| band 1 at vtest, 800 MHz, ps (T/50) | 1367 / 1310 | 1718 / 1651 | 1074 / 1023 | 1041 / 1000 | |
| band kept, 800 MHz | 0 / 0 | 0 / 0 | 2 / 2 | 2 / 2 | 0 |
| lock_window_800, mV | 196.6 / 196.3 | 385.2 / 384.6 | 132.3 / 138.9 | 220.6 / 223.7 | 166.1 |
| drift_pct | 0.65 / 0.57 | 0.52 / 0.50 | 0.85 / 0.82 | 0.25 / 0.25 | 1.24 |

- tt's before overlap is computed from its printed ends. Band 3 at 0.35 V lost its first pulses
  there, and the first held reading stopped at that window. held_delay now skips such a cycle.
- The spec stage of `.ci/run` on a clean clone of f7b0733 reads the same figures at tt, ss_hot and
  ff_cold.
- At ss_cold the T/50 bench had read min_delay 1078.2 ps and a lock window of 165.4 mV.
- The model at ff_cold, 400 MHz, where band 3 is kept, reads loop_bandwidth 0.0456, against
  0.0471 (`signoff sim signoff/khutap.toml model --corner ff_cold --at fin_mhz=400`).

**Left.** The band search, the lock point and the 800 MHz pass checks still read at T/50 from
12 ns. At tt, band 1 at vtest reads 1367 ps there against 1360.1 held at 5 ps. This is on
signoff/pending as line_timestep.
