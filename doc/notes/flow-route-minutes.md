# flow: the first routed run took 10.3 minutes on 2 cores

**What failed.** `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk NUM_CORES=2 finish`
in build/flow_work/try1 (ORFS, sky130hd, slow and fast): clean (0 violations, setup 0.738 ns,
hold 0.088 ns) but 10.3 minutes wall, 12.5 CPU-minutes, against the 10-minute aim. The machine
ran at a load of 9..11 on 8 cores.

**Cause.** Three parts.
- The flow finds pin access twice, in global route and again in detailed route: 147 unique
  instance patterns, 2.0..2.4 minutes wall (3 CPU-minutes) each pass.
- Cells packed at the platform's PLACE_DENSITY 0.60 in a 40 % core: the detailed router needed
  five passes (499, 272, 244, 22, 0 violations; met1 shorts and spacing), 3.5 minutes.
- set_clock_uncertainty 0.25 ns held hold too: 131 hold endpoints at CTS, 110 hold buffers,
  9 % more area.

**Fix.** Hold uncertainty 0.05 ns (setup keeps 0.25): no hold repair at CTS, hold 0.107 ns after
route with the 5 % derate. PLACE_DENSITY 0.45 with 2 and 1 sites of padding (global, detailed),
which the placer lifts to a uniform 0.70 of the padded area: four passes from 272. Variants,
each `make ... finish` in build/flow_work/VARIANT, two at a time at a load of 12..14:

| variant | first pass | passes | CPU min | wall min | setup ns | hold ns |
|---|---|---|---|---|---|---|
| try1: density 0.60, 0.25 ns hold | 499 | 5 | 12.5 | 10.3 | 0.738 | 0.088 |
| A: 0.45, 0.05 ns hold | 354 | 4 | 11.9 | 15.4 | 0.864 | 0.119 |
| B: A with padding 2 / 1 (kept) | 272 | 4 | 9.7 | 13.8 | 0.754 | 0.107 |
| C: B with a 30 % core | 310 | 5 | 8.8 | 14.4 | 0.627 | 0.079 |
| D: B with met1 at 0.5 in global route | 244 | 4 | 9.0 | 14.6 | 0.782 | 0.108 |

Pin access (two passes, 4..6 CPU-minutes) stays and sets the floor; wall time follows the load.
Alone at a load of about 11, `signoff sim build/flow_work/flow.toml flow --out build/flow_work/sim`
ran B in 8.1 minutes (global route 1.9, detailed route 4.0) to the same routed database and
figures: setup 0.754 ns, hold 0.107 ns, 0 violations.

Later the clock tree was lightened for power (clkbuf_4, no dummy loads; doc/notes/flow-logic-power.md):
`signoff sim` on the flow bench then read setup 0.792 ns, hold 0.107 ns, 0 violations in 7.4 minutes.
