# vcdl: the band switches in series with their plates

**What failed.** With the drawn loads the line read band 0 at 1193.3 ps at vstart and 1227.4 at vtest
at ss_hot on the schematic (1219.0 / 1250.4 extracted), against 1060 and 1125.

**Cause.** A band that is off floated its MIM's bottom plate. The plate's 2.2 fF to the substrate
loaded out through the 19 fF MIM, about 2 fF on out a band (layout-floating-plates.md).

**Fix.** Each band switch stands between out and its MIM's top plate (capm); the bottom plate (met3)
is on vss. An off band leaves on out only its switch's drain and the track to it. The switch is an
NMOS alone: the rise, the starved edge, charges the MIM from a source at 0 V; the MIM stops at
vdd - Vt, which only shortens the fall. No complement bt lines.

| device | before (10bbf0c) | after | why |
|---|---|---|---|
| XB0 / XB1 / XB2 | nfet 2 / 2 / 2, plate to vss | nfet_01v8_lvt 1.5 / 1 / 1, out to top plate | each um of drain on out costs band 0 ~25 ps at ss_hot |
| XC0 / XC1 / XC2 (side, um) | 3.0 / 3.0 / 2.8 | 3.8 / 2.0 / 2.8 | below |
| XP / XN | 6.5 / 4.5 | 6 / 4.2 | power at tt |
| dummy XN1 | 2 | 2.2 | drift |
| XMV | 61 / 0.5 | 33 / 0.25 | vctrl's capacitance |
| XRV / XRF (L, um) | 3.1 / 42 | 2.6 / 40 | the same current with the shorter XMV |
| XM9p / XM9n | 6.5 / 4.5 | 6 / 4.2 | follows XP / XN |

The schematic carries the t nodes' wiring as 519c59e drew it (3.3 / 2.2 / 2.3 fF) and 0.5 fF on out
for the track to each switch.

## Failures on the way

**tt locked in band 1.** Behind a plain 1 um series switch band 1 read 1092 ps at vtest at tt, under
T = 1250: tt took band 1 at 3.54 mW. The switch's resistance near the trip point and the MIM's stop at
vdd - Vt shrank band 1's step from 1.45x to 1.32x. Fix: lvt switches, band 1's at 1.5 um, its plate
3.8 um: 1356 ps (quick decks q/B1..B7; t7_tt).

**Band 2 lost 800 MHz at 0.35 V at ff_cold** once band 1's plate grew (3411 ps at 400 MHz; a band
passes up to ~2.8 ns there). Fix: band 2's plate 3.0 -> 2.0 um: 2749 ps at 800 MHz, passes (t7_ff_cold).
ff_cold now keeps band 2, 5 ps under T at vtest (lock 1.21 V, 4.75 mW); with mismatch it keeps band
1 or 2.

**Drift with lighter taps** (tried and dropped). Taps 5 / 2.5 and XP / XN 6 / 4.2 saved ~0.13 mW at tt
but drift read 1.19 % at tt (run t5_tt): a weaker tap lets each ck's load set its duty. Taps kept at
6 / 3; the dummy's N at 2.2 evens a with b (0.14 % at tt).

**vctrl's capacitance.** XMV's gate (61 x 0.5 um) was most of what vctrl carries beside C_loop (5.72 %
at ff_cold). At 33 x 0.25 um, with XRV and XRF re-set to the same current: 3.48 %.

**Scratch decks read 23 ps slow.** The line bench's deck, run by hand, read band 0 at 1026 ps where
the bench read 1003: ngspice without signoff's .spiceinit (ngbehavior=hsa). Fix: SPICE_USERINIT_DIR at
a signoff run's spice folder.

## Results

`signoff sim signoff/khutap.toml line --corner C --samples 0 -j 1`, schematic with the drawn loads.
Before: blocks/vcdl.spice of 10bbf0c on 50f1474 (runs build/runs_vcdl2/base_C). After: this change
(build/runs_vcdl2/t7_C). Mismatch: `--samples 8` (mcb_ss_hot, mc7_C).

| figure | ss_hot before | ss_hot after | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| td_vstart_b0_ps (<= 1060 at ss_hot) | 1193.3 | 1013.5 | 942.2 | 809.9 | 736.3 | 636.8 |
| td_vtest_b0_ps (<= 1125 at ss_hot) | 1227.4 | 1038.7 | 973.5 | 827.8 | 760.5 | 656.5 |
| min_delay_ps (<= 1190) | 1168.2 | 992.8 | 923.6 | 792.6 | 738.2 | 634.9 |
| max_delay_ps (>= 2625) | 5968.0 | 5565.0 | 4832.9 | 4770.1 | 3622.9 | 3760.4 |
| overlap_pct (>= 10) | 41.8 | 18.0 | 54.2 | 24.4 | 61.9 | 25.2 |
| spacing_err_ps, no mismatch | 2.71 | 2.45 | 2.87 | 3.09 | 3.83 | 3.77 |
| tap_spacing, worst of 8 (<= 12) | 6.60 | 10.64 | - | 11.47 | - | 8.79 |
| pass_vmin_b3_400_v (<= 0.35) | 0.350 | 0.350 | 0.350 | 0.350 | 0.350 | 0.350 |
| pass_vmin_b2_800_v (<= 0.35) | 1.101 | 1.101 | 1.159 | 1.159 | 0.350 | 0.350 |
| pass_vmin_b3_800_v (<= 0.35) | none | 1.101 | 1.159 | 1.159 | 1.217 | 1.217 |
| drift_pct (<= 1) | 1.11 | 0.36 | 1.44 | 0.14 | 0.57 | 0.63 |
| power_mw at lock (2.8 at tt) | 3.000 | 2.592 | 3.173 | 2.786 | 4.299 | 4.752 |
| kdl_ns_per_v (0.3..2.5) | 0.431 | 1.141 | 0.977 | 0.721 | 0.819 | 0.564 |
| band kept, vctrl at lock (V) | 0, 1.049 | 0, 0.728 | 0, 0.730 | 0, 0.574 | 1, 0.925 | 2, 1.209 |
| release_step_ps (>= 30, sequence) | 34.1 | 25.2 | 31.3 | 17.9 | 42.5 | 48.5 |
| vbp pole at 0.35 V, MHz | 23.2 | 23.5 | 28.5 | 29.1 | 35.9 | 36.6 |

vctrl_node_flat at 800 MHz: 3.48 % at ff_cold, 2.88 % at tt (`signoff sim signoff/khutap.toml model
--corner C --at fin_mhz=800 -j 1`, runs m7_ff_cold, m7_tt); 5.72 / 4.71 % before (pending, 88c77f4).
The vbp pole is an AC current into vbp with the clock stopped, vctrl 0.35 V, band 0 (scratch deck).

**Tap spacing with mismatch** holds at 12 ps by 0.5 ps at tt (sample 2, gaps 144.8..167.3 ps), 1.4 at
ss_hot, against 6.60 at ss_hot before. Likely cause: the faster line locks lower on its curve (K_DL at
lock 1.14 ns/V at ss_hot, 0.43 before), where the starve P's current mismatch sets the delay. Not
isolated: a changed netlist may draw its seeds differently. A larger starve P area lowers it and the
vbp pole with it.

The drawing of the 05:25 sizes (519c59e) added 23 / 25 ps to band 0 at ss_hot over its schematic; at
these sizes that puts band 0 near 1037 / 1064 ps, inside 1060 / 1125 by ~23 / ~60 ps.
Open rows and the attempts on them: vcdl-drawn-wiring.md, second round.
