# Tap spacing over 24 mismatch draws at tt

## Fault
CI's tap_spacing row reads 8 draws a corner. In CI f7b0733 it met 12 ps at 11.70 (tt, draw 8).
Over 24 draws at tt the same line misses it.

`make spacing` (benches/spacing.toml, outside CI) on 588b306, the line extracted, T/50 lock points:

| figure | value |
|---|---|
| worst gap error | 15.38 ps (draw 9: ck1 to ck2 140.9 ps) |
| mean, sd of the worst a draw | 7.93, 2.62 ps |
| draws over 12 ps | 1 of 24 (next 11.70, 11.22, 10.96) |

The issue's own harness read 8.8 mean, 3.2 sd and 17.4 worst over 24 draws. Its draws are not
these: the kit draws each device's offset in netlist order, and that deck had the level above
without the pump. It also read lock points held at 5 ps (attempt 2 below).

## Cause, as far as measured
Two parts add. Gap figures are from the same 24 draws.

- **ck8 is early.** Mean gaps ck(k-1) to ck(k) over the draws: 156.0 157.5 156.3 156.6 159.3
  156.8 157.0 150.6 ps. With no mismatch (held decks at 0.58 and 0.64 V, interpolated to T) ck7 to
  ck8 is 151.3 ps, 4.95 short of T/8. b8 drives a rail-tied gate, not a switching stage as b0..b7
  do (attempt 1). ck8's loads are 7.21 um of input gate against 7.36 on ck1..ck7.
- **Each tap has its own spread.** The gaps' deviations have 3.95 ps sigma; adjacent gaps
  correlate by -0.42. An offset a tap edge and one a stage pair fit these at 2.6 and 1.6 ps sigma.
- **Why a tap spreads.** The tap's first stage (1/2 um) trips on b's slow ramp. In a nominal held
  deck at 0.58 V (extracted, tt), its output m falls over 80 ps while b climbs 0.96..1.25 V.
  N1's overdrive is ~0.5 V there, so its Vt offset moves m's fall in proportion.
- **Trip offsets** (DC, 40 draws, tt): 8.1 mV sigma at 1/2 um, 5.5 at 2/4, 5.4 at L 0.3.

## Attempts
Not finished. Each is a change not yet committed, run on 588b306's tree:

1. **b8 into a real a9** (a vcdl_inv, its dummy, then the rail-tied gate).
   - Layout: DRC and LVS clean (`signoff run signoff/vcdl.toml --only drc,lvs`).
   - Nominal schematic, held at 0.58 V (971 ps, not at T): ck7-to-ck8 short by 0.3 ps against
     its neighbours, 2.3 without a9. Line power +3.3 % there.
   - Extracted: five draws only read, gap 8 mean 154.3 ps. These were lock points held at 5 ps.
     The run was stopped; its draws differ from those above (one more stage).
2. **Lock points held at 5 ps** for 12 cycles, as the band ends are.
   - 24 draws at tt: mean 8.08, sd 2.60, worst 16.24 ps (draw 9).
   - Against T/50: 7.93, 2.62 and 15.38.
   - The first guess (vtest - 0.3 V) was far from lock, so brackets spanned up to 280 mV.
3. **Tap input stage 1.5x; its second stage at 2/3 size; both.** `make layout` wrote the three
   layouts, each with a9: DRC and LVS clean (`signoff run signoff/vcdl.toml --only drc,lvs`).
   The N side's height limits N1 to about 3.5 um at one finger.
   - Both together (first stage 1.5/3 um, its dummy's N 3.3, second stage 4/2), with a9 and
     lock points held at 5 ps: `signoff sim signoff/khutap.toml line --corner tt --samples 24`
     on that copy read mean 5.02, sd 1.52, worst 8.67 ps (draw 4), none over 12.
   - vctrl at lock rises 0.608 -> 0.676 V (draw 1 of each run): the line is slower.
   - ss_hot, ff_cold and the other rows were not run; the two alone were not run.

Still to do: a9, then the tap's input stage and its load together. Size each by
`make spacing` at tt, then ss_hot and ff_cold. min_delay at ss_cold (1063.4 of 1190 ps) bounds
the load added to b and a.
