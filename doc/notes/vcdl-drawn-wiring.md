# vcdl: the stage re-sized for its drawn wiring

**What failed.** The drawn line puts 8.6..8.9 fF of wiring on every a and b node against the
schematic's 1 fF (layout-wire-loads.md). With those loads in the schematic, band 0 ran 1561 ps
at vstart and 1591 ps at vtest at ss_hot, against 1060 and 1125 (R24). Extracted, the shortest
delay was 1731 / 1349 / 1063 ps at ss_hot / tt / ff_cold.

**Cause.** Sixteen inverters in series, each node ~27 fF of which ~16 fF (wiring, the tap or
dummy input, the bands' off plates) does not grow with the pair. At vstart the starve P was not
the limit: at ss_hot band 0 read 1561 ps at 1.20 V and 1499 ps at 1.99 V. The switch P in series
with it and the unstarved N's fall set the delay.

**Fix.** The built stage stays (two pull-up-starved inverters a tap). The pseudo-differential
stage was not taken: both its edges must be starved, which lost the pulse at ss_hot before
(vcdl-pulse-loss.md), and it switches as many nodes, so it saves no power.

| device | before | after | why |
|---|---|---|---|
| XPS starve P (lvt, L 0.35) | 30, nf 1 | 54, nf 4 | series resistance at vstart; 4 x 13.5 um (LU.3) |
| XP switch P | 3 | 6.5, nf 2 | the rise at vstart |
| XN pull-down | 2 | 4.5, nf 2 | its fall is half the delay at vstart |
| XC0 / XC1 / XC2 (side, um) | 1.55 / 1.87 / 2.47 | 3.0 / 3.0 / 2.8 | steps ~1.5 / 1.45 / 1.3 on the heavier node |
| XB0 / XB1 / XB2 | 1 / 1.5 / 2.5 | 2 / 2 / 2 | |
| XMPD diode (lvt) | 5, 6:1 | 12, 4.5:1 | bias current 2.2x; vbp pole |
| XMV / XRV / XRF | 32 / 6 / 94 | 61 / 3.1 / 42 | current ~1.5x, with the node |

The schematic carries the wiring the compact drawing measured at the draft sizes (PS 80 in six
fingers, P 6, N 4; layout-compact.md): a 6.8, b 7.0 fF to ground, 0.08 fF per um of capm edge
across each MIM (2.8 fF a node, off in band 0), np 9.7 fF (two thirds of the six fingers' 14.5),
vbp 147 fF, ck 4.3 fF, bt0..bt2 39 / 36 / 31 fF.

C0 is sized so tt keeps band 0 (band 1 at vtest 1305 ps > T): tt then locks without a MIM
switched in, ~0.7 mW below a band-1 lock.

**Tried and dropped** (exploration decks on the line bench's points, schematic):

- Pair 2x with the bias scaled to the starve width (x2.7): band 0 spanned 1.41x at ss_hot.
  The bias follows the node capacitance (~1.5x), not the starve P.
- PS 80 in six fingers, as drawn for the draft sizes: np's 14.5 fF of wiring kicks so much
  charge into out that band 0 spanned 1.5x and tt could not reach T in band 0.
- PS 40: 1095 ps at vstart (ss_hot). N 3 with P 6: 1125 ps.
- XC2 4.0 um: band 3 at 0.35 V ran 3910 ps at ff_cold and lost the 800 MHz clock. 3.3 um
  (3709 ps) lost it too; 2.8 um (3425 ps) passes.
- Dummy input N 2 -> 1.5 um: drift 0.03 / 0.06 / 0.12 % (the a node was the heavier at lock),
  but band 2 lost 800 MHz at 0.35 V at ff_cold (ck8 duty 24 % in band 1). At 0.35 V the b
  node's np recovers from its kick only during b's narrow high phase, which narrows the pulse;
  the lighter a node adds to it. Kept at 2 um.

**Results** (`signoff sim signoff/khutap.toml line --corner C --samples 0 -j 1`, schematic).
Before: d290451's sizes with the first drawing's loads (runs build/runs_vcdl/w0_*). After: this
change (runs build/runs_vcdl/b1_*).

| figure | ss_hot before | ss_hot after | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| td_vstart_b0_ps (<= 1060 at ss_hot) | 1560.8 | 1033.3 | 1221.9 | 811.7 | 961.0 | 644.0 |
| td_vtest_b0_ps (<= 1125 at ss_hot) | 1590.5 | 1060.9 | 1245.9 | 843.6 | 981.3 | 661.9 |
| min_delay_ps (<= 1190) | 1530.3 | 1004.7 | 1209.9 | 806.0 | 966.9 | 638.6 |
| max_delay_ps (>= 2625) | 6239.9 | 5948.5 | 5046.1 | 4816.0 | 3816.3 | 3608.1 |
| overlap_pct (>= 10) | 64.4 | 22.2 | 72.5 | 40.1 | 76.6 | 47.6 |
| span_b0 / span_ratio | 1.84 / 4.08 | 1.79 / 5.92 | 1.99 / 4.17 | 1.90 / 5.98 | 2.04 / 3.95 | 1.90 / 5.65 |
| band kept, vctrl at lock (V) | 0, no lock | 0, 0.763 | 0, 1.146 | 0, 0.567 | 1, 0.986 | 1, 0.828 |
| kdl_ns_per_v (0.3..2.5) | - | 1.24 | 0.31 | 1.37 | 1.59 | 1.04 |
| spacing_err_ps | - | 2.57 | 0.87 | 1.38 | 2.31 | 3.05 |
| pass_vmin_b3_400_v (<= 0.35) | 0.35 | 0.35 | 0.35 | 0.35 | 0.35 | 0.35 |
| pass_vmin_b2_800_v (<= 0.35) | 1.101 | 1.101 | 1.159 | 1.159 | 0.35 | 0.35 |
| pass_vmin_b3_800_v (<= 0.35) | none | none | 1.159 | 1.159 | 1.217 | 1.217 |
| drift_pct (<= 1) | - | 1.25 | 1.21 | 1.83 | 0.45 | 0.90 |
| power_mw at lock (2.8 at tt) | - | 2.705 | 2.485 | 2.888 | 2.867 | 4.061 |

Every row that passed before passes; those that missed still miss (no lock at ss_hot before,
so no drift). Tap spacing with mismatch (`--samples 8`, runs build/runs_vcdl/b1_*_mc): worst
8.70 / 8.98 / 8.15 ps at ss_hot / tt / ff_cold against 12 (main, CI 4cdbfb5: 8.63 / 8.31 /
8.08); the 8 ps stretch is missed at each, as on main. Power at tt at lock: 2.888 mW against 2.8. Of 2.90 mW at 0.567 V (band 0, Td 1251 ps, the
bench's deck with the taps, dummies and bias metered apart): taps and dummies 1.07, bias 0.09,
the 18 stages 1.74 mW.

**The vbp pole.** Loop bandwidth at lock: 5.2 MHz at tt and 7.4 MHz at ff_cold, 800 MHz
(a = 0.040 / 0.057, model bench of main, build/runs_model/base_tt_800 and new_ff_cold_800).
The pole, an AC current into vbp with the clock stopped, at vctrl 0.35 V:

| | ss_hot | tt | ff_cold |
|---|---|---|---|
| before (d290451, 90 fF on vbp) | 17.4 MHz | 21.2 MHz | 26.6 MHz |
| after | 22.7 MHz | 27.9 MHz | 35.1 MHz |

4.4x the loop bandwidth at tt, not 10x. vbp carries 1.67 pF (was 0.96; |Z| at 2 GHz, tt) on a
diode of 0.29 mS at 31 uA. 10x (52 MHz) needs 0.55 mS: two to three times the diode's floor
current (mirror ~2:1, ~0.1 mW more at lock) or a buffered vbp. Left open. K_DL at lock also rose
(0.31 -> 1.37 ns/V at tt), so the loop's a rises unless Icp or C_loop is re-set.

**Open.**
- The drawn line at these sizes: extract and run `signoff sim signoff/vcdl.toml line` at ss_hot.
- Power 3 % over 2.8 mW at tt.
- Band 1 loses the 800 MHz clock at 0.35 V at ss_hot (passed before; not a row), as bands 2
  and 3 did already: the kick's recovery above.
- Drift at tt 1.83 % at the new lock point (0.57 V); a dummy input N of 1.5 um fixes it at every
  corner but costs band 2 at ff_cold.

## Second round: the series bands (vcdl-series-bands.md), the rows still open

Figures are schematic with the drawn loads. Full runs: `signoff sim signoff/khutap.toml line --corner C
--samples 0 -j 1` (build/runs_vcdl2/NAME_C). Quick runs: the line bench's own deck on chosen points
(build/runs_vcdl2/quick.py, signoff's .spiceinit; folder q/NAME).

**line_pass_800_b2, line_pass_800_b3.** At 0.35 V a slow band's starved ramp does not finish inside
the clock's 500 ps phase: at tt, band 2, b0 peaks at 1.18 V, a1 at 0.98 V, and b1 creeps up each
cycle until it sticks high by 5 ns (q/P2). A band passes up to ~2.9 ns at tt (band 1, 2910 ps, passes;
band 2, 4317, lost; t3_tt), ~2.8 ns at ff_cold (q/vX20_ff, t3_ff_cold), ~1.7 ns at ss_hot (band 0
passes with ck8 at 27 %; t3_ss_hot). max_delay
needs band 3 at 0.35 V >= 2625 ps at ff_cold, and the floor spreads 1.27x to tt and 1.48x to ss_hot
(t7: 3760 / 4770 / 5565 ps): band 3 cannot pass at tt and ss_hot with this stage and one floor.

| attempt | band 2 at 0.35 V, 800 MHz | cost | run |
|---|---|---|---|
| before (10bbf0c) | 1.101 / 1.159 / 0.350 V at ss_hot / tt / ff_cold | | base_C |
| band 1 plate 4.0, band 2 3.0 um | ff_cold lost (3411 ps at 400 MHz) | | t3_ff_cold |
| band 2 plate 2.0 um (kept) | ff_cold passes (2779 ps) | ff_cold keeps band 2 | q/vX20_ff, t7_ff_cold |
| floor 1.4x (XRF 21.5 -> 15 um) | ff_cold passes (2651 ps) | band 0 at 0.35 V 1010 ps under band 1 at 1.35 V 1041: no overlap at ff_cold | q/vF1_ff |

Band 3 at ss_hot now passes from vtest (1.101 V; none before). What might reach the rows: a stage
whose full swing is short against its delay (the plan's one inverter per rail and stage, or a
reduced-swing chain), or a floor that tracks the corner.

**vbp pole >= 10x the loop's bandwidth.** The pole is gm of the diode over the starve gates; at a fixed
cell current it rises with the diode's share of the current, which is power. An AC current into vbp,
clock stopped, vctrl 0.35 V (scratch deck); power at tt from quick runs at Td = T:

| bias (diode W, XMV, XRV, XRF) | pole ss_hot / tt / ff_cold, MHz | power at tt, mW |
|---|---|---|
| 1x: 12, 33 / 0.25, 2.6, 40 (kept) | 23.5 / 29.1 / 36.6 | 2.784 |
| 1.3x: 15.6, 43 / 0.25, 1.9, 30.5 | 30.4 / 37.6 / 47.3 | 2.809 |
| 1.8x: 21.6, 60 / 0.25, 1.15, 21.5 | 41.8 / 51.7 / 65.0 | 2.851 |
| 1.8x with starve P 44 um | 44.1 / 53.6 / 66.4 | 2.859, band 0 at vstart 1045 ps at ss_hot |

Against the first round's loop (5.2 / 7.4 MHz at tt / ff_cold) the kept pole is 5.6x / 4.9x. On
this line the model bench (`signoff sim signoff/khutap.toml model --corner C --at fin_mhz=800 -j 1`,
runs m7_tt, m7_ff_cold) reads a = 0.0521 at lock at tt (6.6 MHz: the pole 4.4x) and 0.0260 at
ff_cold (3.3 MHz, K_DL 0.56 ns/V high in band 2: 11.1x). a_max over bands and vctrl is 0.162 / 0.243
(band 3 near 0.6 V). 10x at tt (66 MHz) is past even the 1.8x bias (51.7 MHz, 0.05 mW over the
power budget).

**release_step >= 30 ps (the sequence's step 4, not a row).** 25.2 / 17.9 / 48.5 ps at ss_hot / tt /
ff_cold (34.1 / 31.3 / 42.5 before). At vstart the faster stage is limited by its switch pair, not by
the starve current, so 0.1 V of vctrl moves it little. Trials on the 05:25 sizes, ss_hot (q/T4s..S3s):

| trial | vstart / vtest, ps | release_step, ps |
|---|---|---|
| 05:25 sizes | 1004.9 / 1031.6 | 26.7 |
| starve P 44 um, diode 9.8 (same current) | 1029.5 / 1058.0 | 28.5 |
| starve P 44 um, diode 12 (current 0.81x) | 1079.1 / 1115.5 | 36.4 |
| XRV 3.1 -> 5 um | 1074.6 / 1105.9 | 31.3 |

7 to 15 ps of band 0 at vstart for each ps of step: 30 ps at tt would put band 0 past 1060 at ss_hot.
A wider vtest-to-vstart gap on the ladder (dcc_ref) would give it without the line.
