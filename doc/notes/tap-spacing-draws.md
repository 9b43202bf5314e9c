# Tap spacing over 24 mismatch draws

## Fault
CI's tap_spacing row reads 8 draws a corner. In CI f7b0733 it met 12 ps at 11.70 (tt, draw 8).
Over 24 draws the same line misses it at tt and at ss_hot.

`make spacing` (benches/spacing.toml, outside CI) on 7cfc89a, whose line is 588b306's (extracted,
lock points at T/50):

| figure | tt | ss_hot |
|---|---|---|
| worst gap error | 15.38 ps (draw 9: ck1 to ck2 140.9 ps) | 13.61 ps (draw 9) |
| mean, sd of the worst a draw | 7.93, 2.62 ps | 6.84, 2.24 ps |
| draws over 12 ps | 1 of 24 | 1 of 24 |
| mean gap ck7 to ck8 | 150.6 ps | 151.5 ps |

The issue's own harness read 8.8 mean, 3.2 sd and 17.4 worst over 24 draws at tt. Its draws are
not these: the kit draws each device's offset in netlist order, and that deck had the level above
without the pump. It also read lock points held at 5 ps.

## Cause
Two parts add. Gap figures are from the 24 draws at tt.

- **ck8 is early.** Mean gaps ck(k-1) to ck(k): 156.0 157.5 156.3 156.6 159.3 156.8 157.0
  150.6 ps. With no mismatch (held decks at 0.58 and 0.64 V, interpolated to T) ck7 to ck8 is
  151.3 ps, 4.95 short of T/8. b8 drove a rail-tied gate, not a switching stage as b0..b7 do.
- **Each tap has its own spread.** The gaps' deviations have 3.95 ps sigma; adjacent gaps
  correlate by -0.42. An offset a tap edge and one a stage pair fit these at 2.6 and 1.6 ps sigma.
- **Why a tap spreads.** The tap's first stage (1/2 um) trips on b's slow ramp. In a nominal held
  deck at 0.58 V (extracted, tt), its output m falls over 80 ps while b climbs 0.96..1.25 V.
  N1's overdrive is ~0.5 V there, so its Vt offset moves m's fall in proportion.
- **Trip offsets** (DC, 40 draws, tt): 8.1 mV sigma at 1/2 um, 5.5 at 2/4, 5.4 at L 0.3.

## Fix
One circuit change (545a9f5), in blocks/vcdl.spice and layout/vcdl.tcl:

- **b8 into a9.** a9 is a vcdl_inv with its dummy, then the rail-tied gate. b8 now sees what
  b0..b7 see. The eight stages between ck0 and ck8 are as they were.
- **The tap's first stage 1.5x** (P/N 1/2 -> 1.5/3 um), so its trip offset is a smaller part of
  its overdrive.
- **Its second stage at 2/3** (6/3 -> 4/2 um), so m carries less load and falls faster.
- **The a-node dummy follows** (1/2.2 -> 1.5/3.3 um), to keep a and b even.

The drawing is 154.7 x 27.9 um (4316.2 um2; 148.0 x 27.9 before). It is DRC and LVS clean
(`signoff run signoff/vcdl.toml --only drc,lvs`).

## Results
Extracted line, lock points at T/50. Spacing at tt and ss_hot is `make spacing`; ff_cold is
`signoff sim signoff/khutap.toml line --corner ff_cold --samples 8`. Both were run on a copy
holding 545a9f5's line and benches, before it was committed.

| figure | tt, 24 draws | ss_hot, 24 draws | ff_cold, 8 draws |
|---|---|---|---|
| worst gap error (limit 12 ps) | 8.45 (draw 4) | 8.04 (draw 5) | 7.31 (draw 6) |
| mean, sd of the worst a draw | 5.17, 1.57 | 5.23, 1.39 | 5.44, 1.78 |
| worst of draws 1..8 (CI's) | 8.45 | 8.04 | 7.31 |
| mean gap ck7 to ck8 | 156.2 | 155.7 | 156.1 |
| mean vctrl at lock | 0.679 V (0.579 before) | 0.899 V (0.761) | 0.989 V |

The stretch row (8 ps) is still missed at tt and ss_hot.

The cost is a slower line. The larger tap input and dummy load every a and b node, and vctrl at
lock rises 0.10..0.14 V. The rows that bound the change, extracted; before is `make crossings` on
8681fe1 (the same line) and CI f7b0733 at ff_cold, with the fix is the same copy of 545a9f5:

| row (limit) | before | with the fix | run |
|---|---|---|---|
| min_delay at ss_cold (<= 1190 ps) | 1063.4 | 1146.0 | `signoff run benches/crossings.toml --only spec` |
| 800 MHz lock window at ss_cold (>= 0 mV) | 166.1 | 43.8 (lock 1.153 V, vstart 1.197) | the same |
| band overlap at ff, 1.89 V, 105 C (>= 10 %) | 15.5 | 25.8 | the same |
| max_delay at ff, 1.89 V, 105 C (>= 2625 ps) | 3005.2 | 3140.4 | the same |
| max_delay at ff_cold (>= 2625 ps) | 3811.1 | 3961.1 | `signoff sim signoff/khutap.toml line --corner ff_cold` |

The line takes ~0.15 mW more at the same vctrl (3.07 against 2.92 mW at 0.619 V, tt, the line
bench's lock points on sample 1). The analog blocks take 7.572 mW at tt in the reference run, the
line 3.10 of it (the spec stage of `.ci/run` on a clean clone of 545a9f5), against 7.354 in CI
f7b0733. The loop's rows there hold at all three corners (README, results).

## Trials before the fix
Run on copies of 588b306's tree and not landed; none counts as an attempt.

- a9 alone, nominal schematic, held at 0.58 V: ck7 to ck8 short by 0.3 ps, 2.3 without a9.
- Lock points held at 5 ps for 12 cycles (a bench change): 24 draws at tt read mean 8.08, sd 2.60,
  worst 16.24 ps, against 7.93, 2.62 and 15.38 at T/50. Not kept.
- The fix's sizes with a9 and held lock points: 24 draws at tt, mean 5.02, sd 1.52, worst 8.67 ps.
