# layout: the compact line, bands over the N side

The three band MIMs of each inverter stand in one column over its N side, 1.2 um apart, capm to the
right (turned 180). Each band switch sits under its own plate; its drain meets the plate in the
plate's tail, clear of capm (capm.8). One m4 strap from out crosses the three top-plate contacts and
rises to a 0.5 um m3 island 1.2 um above the stack, on the drain bar. PS is 3 fingers of 10 um on the
P side beside P. The in / out track is m2, just above the plates, 0.6 um below vbp; bt0..bt2 run
between the bands, at their switches' pads. An inverter is 4.1 um wide, set by the plate column
(4.33 um, plus 1.2 um to the next one across the dummy); a hop is 5.7 um (with the dummy) or 6.9 um
(with the tap).

| | first draw (d290451) | compact (working tree) |
|---|---|---|
| hop, um | 12.0 / 13.6 | 5.7 / 6.9 |
| outline, um | 255.8 x 19.2 | 136.3 x 22.8 |
| area (signoff), um2 | 4922 | 3109.5 |
| a0..a8, fF | 8.61..8.63 | 6.87..6.89 |
| b0..b7 / b8, fF | 8.92 / 8.76 | 7.08 / 6.86 |
| ck0..ck8, fF | 4.58..4.62 | 3.87..4.14 |
| in, fF | 1.93 | 1.26 |
| vbp, fF | 90.5 | 70.8 |
| bt0 / bt1 / bt2, fF | 47.7 / 63.2 / 52.1 | 27.1 / 29.0 / 24.9 |
| all wiring, fF | 834.4 | 643.9 |
| DRC (KLayout deck, Magic full) | 0 / 0 | 0 / 0 |
| LVS, Cw-free schematic | match | match, 222 devices, 16 ports |

Runs: `make layout`; `signoff run signoff/vcdl.toml --only drc`; `signoff run <scratch> --only lvs`
and `signoff extract <scratch> vcdl`, the scratch configuration naming blocks/vcdl.spice of d290451
without its Cw lines; wiring is every Cw of build/extracted/vcdl.spice on the net, summed.

## What failed

**The island's pad notched the drain bar.** First compact draw: 18 m1.2 (KLayout) and 144 met1.2
(Magic) at every inverter. The via1 pad under out's m3 island (0.36 um wide) overlapped the P-side
jog of the drain bar by 0.025 um and hung 0.065 um past the 0.23 um bar on each side. Fix: one m1
block as wide as the pad, from the jog to the pad.

**bt0 and vbp flanked the in / out track.** Same draw, clean: a 7.49..7.51, b 7.77 fF. The m2 track
ran 0.3 um from bt0 below and vbp above over the whole hop: 0.65 fF to bt0 and 0.74 fF to vbp on a4.
Fix: band 0's switch drawn pad-down, so bt0 runs between bands 1 and 0; the in / out track sits just
above the plates, 0.6 um from vbp. a 6.87..6.89, b 7.08 fF (a4: bt0 0.15, vbp 0.60).

**The pad-down switch landed 0.39 um high.** LVS: "port bt0 lacks 18 nfet_01v8 gate; port vss also
has 18"; 36 m1.1 at its gate via. The kit draws a pad-down nfet with its diffusion centred 0.155 um
above the cell's origin, not 0.155 below as pad-up: its pad lay on the source strap's jog. Fix: the
origin at the diffusion's bottom + w/2 - 0.155.

**Short of 4.5 fF a node (open).** Of a4's 6.87 fF, 2.0 fF is to its own bottom plates, 0.8 / 0.6 /
0.6 fF for bands 2 / 1 / 0: about 0.08 fF per um of capm edge, the kit cell's own, in parallel with
each MIM and as large as in the first draw. The device stripes give about 1.3 fF more (P's drain
beside np 0.52, gate links beside the drains of the next stage and the dummy or tap 0.9). What the
hop sets, the in / out track, drain bar and gate links, is about 3.5 fF, mostly to vss and vdd. Tried
and dropped (a4, fF): the strap outside the plates with fingers to the contacts, 7.29; the strap's
end 0.75 um shorter, 6.87; the island 0.35 um higher, 6.91; vbp 0.4 um farther, 6.95 (longer gate
links). The plate share falls only with fewer bands (a stage change); the hop is at its floor for
three plates 1.2 um apart.

**The extracted line is still slow (open, the stage's).** `signoff sim <scratch copy of
signoff/vcdl.toml, the Cw-free d290451 schematic> line --corner ss_hot -j 1` on 4c9d505, extracted:

| figure | first draw | compact |
|---|---|---|
| min_delay_ps (limit 1190) | 1731 | 1579 |
| td_vstart_b0_ps / td_vtest_b0_ps | | 1608 / 1637 |
| max_delay_ps | 6341 | 6171 |
| overlap_pct | 68.6 | 67.7 |

The drawing alone buys 9 %; the rest is the stage's re-sizing against these loads.

**The draft sizes (vcdl_sizes.md, 01:20).** The same script, with the sizes at its top changed,
draws the draft stage (PS 80, P 6, N 4, bands 1.96 / 2.37 / 3.12). Zero DRC; LVS matches a Cw-free
copy of those sizes. Inverter 5.9 um, hop 7.5 / 8.7 um, 4791 um2; a 9.60, b 9.84, ck 4.19..4.49,
vbp 147.2 fF; all wiring 1032 fF. Two failures on the way:

- PS as 4 x 20 failed LU.3 (Magic, 184: P diffusion more than 15 um from an N tap). The only taps
  are on the vdd rail. Fix: PS as 6 x 13.35 (80.1 um), its far end 14.2 um from the rail.
- m2.2 (2 KLayout, 18 Magic). With an odd finger count the MV ends on a drain, and that drain's m2
  riser stood 0.11 um from the start of the bt tracks at X0 - 0.5. Fix: the tracks start at
  X0 - 0.3. In the same run bt0's via sat 0.105 um from bt1: band 0's switch was placed from bt1's
  pad without the via's m2 overhang. Band 0 now starts 0.95 um above bt1's pad.

**Layout fault.** tests/faults/vcdl_bt_tracks_swapped.patch labels bt1 and bt2 the wrong way
round. DRC stays clean. A scratch configuration (the Cw-free schematic, `[[fault]]` with build
`make -s layout`, fails `lvs`) reports "caught by lvs:vcdl: Xa0/XB1 is nfet_01v8 W=1.5 in the
schematic and W=2.5 in the layout; ...".

## The re-sized stage (efd3e5e)

The same floorplan at the settled sizes. PS is 4 fingers of 13.5 (LU.3). P and N are 2 fingers on one
drain: two one-finger cells 0.44 apart, their gate pads joined by one contact bar. The bt tracks run in
the gaps between the plates, not under them; the gap between bands 1 and 0 is 1.6 um for bt1 and bt0.
The in / out track is 0.5 um over plate 0. The MIMs' end contact sits 0.4 um from the plate
(end_spacing, the kit's 1.2 otherwise). Inverter 4.95 um, hop 6.55 / 7.75 um.

| | draft sizes (287b4a8) | re-sized (working tree of eaabfc4) |
|---|---|---|
| outline, um | 172.8 x 27.7 | 149.2 x 29.9 |
| area (signoff), um2 | 4791 | 4462.7 |
| a0..a8, fF (to own plates) | 9.60 (2.82) | 10.48..10.51 (3.67) |
| b0..b7 / b8, fF | 9.84 / 9.53 | 10.70 / 10.11 |
| c0 / c1 / c2 to all but own out, fF | | 2.17 / 2.26 / 2.08 |
| np, fF | 14.5 | 10.70..10.74 |
| ck0..ck8, fF | 4.19..4.49 | 4.00..4.27 |
| in / vbp, fF | 1.67 / 147.2 | 1.87 / 107.4 |
| bt0 / bt1 / bt2, fF | 39.1 / 35.7 / 30.7 | 30.9 / 30.8 / 25.5 |
| all wiring, fF | 1032.0 | 895.0 |
| DRC (KLayout deck, Magic full) | 0 / 0 | 0 / 0 |
| LVS, Cw-free schematic | match | match, 238 devices |

Runs: `make layout`; `signoff run signoff/vcdl.toml --only drc`; `signoff run <scratch> --only lvs` and
`signoff extract <scratch> vcdl`, the scratch configuration naming blocks/vcdl.spice of efd3e5e without
its Cw lines.

Extracted line, `signoff sim <scratch copy of signoff/vcdl.toml, the Cw-free schematic> line --corner C
-j 1` on the working tree of eaabfc4 (the drawing as committed here):

| figure | ss_hot | tt | ff_cold | aim |
|---|---|---|---|---|
| td_vstart_b0_ps | 1219.0 | 956.7 | 742.9 | <= 1060 at ss_hot |
| td_vtest_b0_ps | 1250.4 | 988.1 | 768.9 | <= 1125 at ss_hot |
| min_delay_ps | 1189.1 | 952.1 | 735.9 | <= 1190 |
| max_delay_ps | 6123.5 | 4980.1 | 3752.9 | |
| overlap_pct | 46.1 | 58.0 | 63.6 | |
| power_mw | 3.152 | 3.328 | 4.457 | |
| pass_vmin_b2_800_v | 1.104 | 1.162 | 0.350 | <= 0.35 |
| pass_vmin_b3_400_v | 0.350 | 0.350 | 0.350 | <= 0.35 |
| pass_vmin_b3_800_v | none | 1.162 | 1.220 | <= 0.35 (pending) |

The schematic (`signoff sim signoff/vcdl.toml line --corner C --schematic`, same tree) reads 1033.3 /
1059.6 / 1009.6 ps at ss_hot, 817.1 / 844.0 / 807.8 at tt and 638.4 / 658.9 / 633.6 at ff_cold for the
first three rows; band 2's 800 MHz pulse fails there at ss_hot and tt as well (1.104 / 1.162 V).
The drawing adds 16 / 15 / 10 % to the line's power (2.708 / 2.892 / 4.066 mW on the schematic), and
band 0 no longer passes 800 MHz at 0.35 V at ss_hot (1.104 V). min_delay holds at three corners, at
ss_hot by 0.9 ps; band 0 misses both aims at ss_hot by 159 / 125 ps, nearly all of it the floating
bottom plates (doc/notes/layout-floating-plates.md).

### What failed

**The kit's 2-finger cell alternates its gate pads.** At L 0.15 the generator puts finger 1's gate
contact at the bottom and finger 2's at the top, whatever topc and botc say. Drawn so (N flipped, the
outer pads brought round on m2 and m1): zero DRC and an LVS match, but b's input ran on m2 under its
own plate 0 and round P beside PS's vdd stripe: a4 12.24 fF, 0.74 of it to b4's c0 and 0.56 to b4's
np; ss_hot min_delay 1289.2 ps. Fix: two one-finger cells on the shared drain, their top (N) and bottom
(P) pads joined by a poly, li and contact bar. a4 10.49 fF, min_delay 1225.9 ps.

**m1.2 at P's gate loop and the source jog** (first draw, 90 KLayout / 1458 Magic). The 2-finger cell's
stripes are 0.48 um from its centre, not 0.44. Fix: the loop and jog moved out; gone with the redraw.

**A via pad notched the pad bar** (18 m1.2). in's via on the gate link hung 0.035 um past the link, 0.07
um over the pad bar. Fix: the link 0.36 um wide from the bar to the via.

## The series bands (vcdl_sizes.md, 05:25)

Each band switch now stands between out and its MIM's top plate; the bottom plates are on vss. The
plates' m3 is one vss sheet: capm 0.84 apart (capm.2a), the gaps filled, a via2 in each tail to the
vss strap. The switches (lvt, 1.5 / 1 / 1) stand in a column right of out's m1 spine, which is P's
drain bar carried down the N side; their drains sit on it. Each source goes on m2 to an m3 island
1.34 um right of capm (capm.11) and on m4 back into its plate's top contact. The bt tracks run on
the switches' gate rows, under the sheet. Out's m4 strap over the plates is gone. The dummy's and
tap's first stage takes its source to the rail at x 1.3, clear of the column; N's second source
joins its first under N, off the spine. Band 0's 4.0 um plate reaches 1 um further left, so the
dummy is 2.25 um wide: a's islands keep 1.34 um from b's plate 0. Inverter 4.95 um, hop 7.2 / 7.75 um.

| | re-sized, floating plates (eaabfc4) | series bands |
|---|---|---|
| outline, um | 149.2 x 29.9 | 155.0 x 29.0 |
| area (signoff), um2 | 4462.7 | 4495.1 |
| a0..a8, fF | 10.48..10.51 (3.67 to own plates) | 8.42 (0.66 to own t) |
| b0..b7 / b8, fF | 10.70 / 10.11 | 8.60 / 7.93 |
| t0 / t1 / t2 to all but own out, fF | (c0..c2) 2.17 / 2.26 / 2.08 | 3.37..3.42 / 2.50..2.53 / 2.29..2.31 |
| np, fF | 10.70..10.74 | 10.68..10.72 |
| ck0..ck8, fF | 4.00..4.27 | 4.08..4.44 |
| in / vbp, fF | 1.87 / 107.4 | 1.92 / 107.8 |
| bt0 / bt1 / bt2, fF | 30.9 / 30.8 / 25.5 | 34.2 / 32.5 / 32.0 |
| all wiring, fF | 895.0 | 932.5 |
| DRC (KLayout deck, Magic full) | 0 / 0 | 0 / 0 |
| LVS, Cw-free schematic | match, 238 devices | match, 222 devices, 16 ports |

Runs: `make layout`; `signoff run signoff/vcdl.toml --only drc`; `signoff run <scratch> --only lvs` and
`signoff extract <scratch> vcdl`, the scratch configuration naming blocks/vcdl.spice of 50f1474 with
the table's inverter (series switches, lvt 1.5 / 1 / 1, plates 4.0 / 3.0 / 2.8) and no Cw lines.

Extracted line, `signoff sim <scratch copy of signoff/vcdl.toml, that schematic> line --corner C -j 1`
on 50f1474 with this drawing. Schematic: the same schematic with the table's wire loads, `--schematic`.

| figure | ss_hot | tt | ff_cold | schematic ss_hot / tt / ff_cold | aim |
|---|---|---|---|---|---|
| td_vstart_b0_ps | 1028.5 | 818.1 | 643.7 | 1005.1 / 797.6 / 631.0 | <= 1060 at ss_hot |
| td_vtest_b0_ps | 1056.0 | 841.1 | 661.8 | 1030.6 / 828.3 / 652.8 | <= 1125 at ss_hot |
| min_delay_ps | 1008.2 | 798.6 | 637.8 | 982.0 / 795.5 / 626.9 | <= 1190 |
| max_delay_ps | 6262.2 | 5455.5 | 4408.3 | 5991.0 / 5219.5 / 4183.0 | |
| overlap_pct | 24.3 | 31.4 | 34.3 | 18.8 / 27.1 / 29.3 | |
| power_mw | 2.793 | 2.996 | 4.561 | 2.649 / 2.846 / 4.369 | |
| pass_vmin_b1_800_v | 1.104 | 1.162 | 0.350 | 1.104 / 0.350 / 0.350 | |
| pass_vmin_b2_800_v | 1.104 | 1.162 | 1.220 | 1.104 / 1.162 / 1.220 | <= 0.35 (pending) |
| pass_vmin_b3_400_v | 0.350 | 0.350 | 0.350 | 0.350 / 0.350 / 0.350 | <= 0.35 |
| pass_vmin_b3_800_v | 1.104 | 1.162 | 1.220 | 1.104 / 1.162 / 1.220 | <= 0.35 (pending) |

Band 0 meets both aims at ss_hot, by 31.5 / 69.0 ps; min_delay holds at three corners. The drawing
adds 23 / 25 ps to band 0 at ss_hot over the schematic. Band 0 and band 3 at 400 MHz pass at 0.35 V
everywhere; band 1 at 800 MHz loses 0.35 V at tt on the drawing only (1.162 V, 0.350 on the
schematic). Bands 2 and 3 at 800 MHz read as on the schematic. The t nodes decide it: with each t
node's wiring set to the schematic's 2.2 / 1.52 / 1.33 fF to vss (out's coupling kept; `extracted`
set to a scratch copy of the extraction), tt reads band 1 at 800 MHz at 0.350 V; with 0.5 fF more
on each, 1.162 V again. The drawing puts 1.0..1.2 fF more on each.

The same drawing at the 05:14 sizes (plain nfet switches of 1 um, plates 3.0 / 3.0 / 2.8; dummy
1.6 um, 4176.3 um2): a 8.15, b 8.40 fF; band 0 at 1022.0 / 1047.0 ps at ss_hot, min_delay 1000.4 /
791.3 / 633.5 ps at ss_hot / tt / ff_cold (schematic at ss_hot 1003.6 / 1028.5 / 978.5).

### What failed

**Switch column at 1.6 um pitch** (poly.2: 36 KLayout, 108 Magic). A gate's poly runs 0.13 past its
diffusion and the pad's poly 0.05 past its m1 pad. Fix: w + 0.8 um a band.

**Gate vias against the spine** (m1.2: 90 KLayout, 540 Magic). The kit's via1 puts a wider m1 pad
than the gate's, 0.125 um from the spine; band 0's cell was still drawn pad-down from the old script.
Fix: gates at out's bar + 0.44, each drain joined to the spine by an m1 tab; all pads up.

**Band 0's 4.0 um plate on the islands before it** (capm.2b 18, via3.2 18 KLayout, 9 Magic). The
wider plate's tail reached 1 um further left, onto the island column of the inverter before it: that
column's t0 met b's vss sheet. Fix: the dummy 1.6 -> 2.25 um, from the islands' clearance to the
widest capm.

**The gap fill left a corner bare** (capm.2b, 18 KLayout). The deck grows each capm by 0.14 and flags
any space under 1.2 um not covered by m3; a fill as wide as the narrower plate leaves plate 0's
corner open. Fix: the fill as wide as the wider plate.

**N's second source beside the spine.** Its stripe to the rail ran 0.21 um from the spine: a 8.35,
b 8.59 fF, band 0 at 1026.2 ps at ss_hot (05:14 sizes). Joined to the first stripe under N: a 8.15,
b 8.40, 1022.0 ps.

**Layout fault.** tests/faults/vcdl_bt_tracks_swapped.patch rebased on this script. DRC stays clean;
the scratch configuration with the `[[fault]]` (build `make -s layout`, fails `lvs`) reports "caught
by lvs:vcdl: Xa0/XC1 is cap_mim_m3_1 area=9 in the schematic and area=7.84 in the layout; ...".

## The 06:30 sizes (vcdl_sizes.md, cb83d6a)

The same floorplan at the stage's settled table. P is 2 x 3 and N 2 x 2.1 on one drain; plates 3.8 /
2.0 / 2.8 on switches of 1.5 / 1 / 1; b8's dummy 6 / 4.2. The dummy's N (2.2) is a cell of its own,
the tap keeps 2; the switch column starts under the lower of the two source jogs. Plate 1 at 2.0 um
lowers the stack by 1.2 um; plate 0 at 3.8 sets the dummy at 2.05 um. Inverter 4.95 um, hop 7.0 /
7.75 um. N's drain goes on m2 straight to out's spine; out's track starts at the spine. MV is ten
one-finger cells of 3.3 um at L 0.25 on one 0.54 um pitch, their stripes shared; RF 4 legs of 10 um,
RV 2.6.

| | series bands, 05:25 (519c59e) | 06:30 sizes (9abc91c) |
|---|---|---|
| outline, um | 155.0 x 29.0 | 150.7 x 27.8 |
| area (signoff), um2 | 4495.1 | 4189.5 |
| a0..a8, fF | 8.42 | 8.13 (0.65 to own t) |
| b0..b7 / b8, fF | 8.60 / 7.93 | 8.31 / 7.69 |
| in to out, each inverter, fF | 0.50 | 0.44 |
| t0 / t1 / t2 to all but own out, fF | 3.37..3.42 / 2.50..2.53 / 2.29..2.31 | 3.19..3.26 / 1.76..1.79 / 2.16..2.19 |
| np, fF | 10.68..10.72 | 10.53..10.57 |
| ck0..ck7 / ck8, fF | 4.08..4.44 | 4.40 / 4.06 |
| in / vbp, fF | 1.92 / 107.8 | 1.85 / 104.6 |
| bt0 / bt1 / bt2, fF | 34.2 / 32.5 / 32.0 | 32.9 / 32.0 / 30.5 |
| all wiring, fF | 932.5 | 894.4 |
| DRC (KLayout deck, Magic full) | 0 / 0 | 0 / 0 |
| LVS, Cw-free schematic | match, 222 devices, 16 ports | match, 222 devices, 16 ports |

Every node is at or under the schematic's Cw lines (a 8.3, b 8.5, t 3.3 / 2.2 / 2.3, np 10.7, vbp
107) but ck0..ck7 (+0.3) and bt (+1.9 / +1.0 / +4.5, under the vss sheet).

Runs: `make layout`; `signoff run signoff/vcdl.toml --only drc`; `signoff run <scratch> --only lvs` and
`signoff extract <scratch> vcdl`, the scratch configuration naming blocks/vcdl.spice of cb83d6a without
its Cw lines.

Extracted line, `signoff sim <scratch copy of signoff/vcdl.toml, that schematic> line --corner C -j 1`
on 9abc91c. Schematic: `signoff sim signoff/vcdl.toml line --corner C --schematic -j 1`, cb83d6a with
its Cw lines.

| figure | ss_hot | tt | ff_cold | schematic ss_hot / tt / ff_cold | aim |
|---|---|---|---|---|---|
| td_vstart_b0_ps | 1030.4 | 819.8 | 643.4 | 1013.8 / 809.0 / 635.7 | <= 1060 at ss_hot |
| td_vtest_b0_ps | 1055.1 | 838.2 | 661.2 | 1037.9 / 827.4 / 655.9 | <= 1125 at ss_hot |
| min_delay_ps | 1012.1 | 797.6 | 640.3 | 994.5 / 793.5 / 634.5 | <= 1190 |
| max_delay_ps | 5690.7 | 4861.4 | 3812.9 | 5567.9 / 4769.4 / 3755.8 | |
| overlap_pct | 22.7 | 28.0 | 32.1 | 18.1 / 23.8 / 25.6 | |
| power_mw | 2.722 | 2.923 | 4.832 | 2.595 / 2.789 / 4.752 | |
| band_kept | 0 | 0 | 2 | 0 / 0 / 2 | |
| drift_pct (line_drift) | 0.55 | 0.49 | 0.93 | 0.34 / 0.20 / 0.41 | <= 1 |
| spacing_err_ps | 3.54 | 5.12 | 3.65 | 2.50 / 3.22 / 2.05 | |
| pass_vmin b0_400 / b0_800 / b1_400 / b2_400, V | 0.350 | 0.350 | 0.350 | 0.350 | |
| pass_vmin_b1_800_v | 1.104 | 0.350 | 0.350 | 1.104 / 0.350 / 0.350 | |
| pass_vmin_b2_800_v (line_pass_800_b2) | 1.104 | 1.162 | 0.350 | 1.104 / 1.162 / 0.350 | <= 0.35 (pending) |
| pass_vmin_b3_400_v (line_pass_400) | 0.350 | 0.350 | 0.350 | 0.350 / 0.350 / 0.350 | <= 0.35 |
| pass_vmin_b3_800_v (line_pass_800_b3) | 1.104 | 1.162 | 1.220 | 1.104 / 1.162 / 1.220 | <= 0.35 (pending) |

Band 0 meets both aims at ss_hot, by 29.6 / 69.9 ps; min_delay holds at three corners. Every pass
figure reads as on the schematic; band 1 at 800 MHz now passes at tt (t1 0.7 fF lighter). The drawing
adds 17 / 17 ps to band 0 at ss_hot over the schematic though out carries less wiring: most of it is
the in-to-out coupling inside each inverter, which the schematic puts on vss. With each a-b coupling
moved to vss (a scratch copy of b7c578d's extraction, then 0.49 fF), ss_hot read 1020.2 / 1042.9 ps,
from 1036.0 / 1060.9.

### What failed

**MV's gate pads on the source risers** (m1.2 18 KLayout, 114 Magic; m1.6 5 / 15). Below L 0.26
(min_allc) the kit's multi-finger cell alternates its gate contacts, top and bottom, whatever topc and
botc say; turned 180, half the pads sat 0.01 um from the sources' m1 risers to ns. Fix: ten
one-finger cells on the 10-finger pitch (L + 0.29), their stripes overlapping; the m1 bar joins the
pads. LVS merges them into W 33.

**N's drain riser beside in's gate link.** First draw at these sizes (b7c578d): N's drain rose on m2
0.12 um beside the gate link to the in / out track. a 8.25, b 8.43 fF, in-to-out 0.49 fF; band 0 at
ss_hot 1036.0 / 1060.9 ps, min_delay 1020.9 / 801.9 / 645.7 ps. Fix: the m2 jog runs on to out's
spine, which meets the track already. a 8.13, b 8.31, 0.44 fF; 1030.4 / 1055.1 ps.

**Drift nearer its limit on the drawing (open, the stage's).** ck8's duty rises over ck0's by 0.55 /
0.49 / 0.93 % at ss_hot / tt / ff_cold, against +0.34 / -0.21 / +0.41 on the schematic (line_drift,
max 1). a couples 0.26 fF to the dummy's m and b 0.33 to the tap's m, inside the first stage (gate
pads beside the drain links); the dummy's m drives nothing, switches faster than the tap's and slows
a more. With those couplings moved to vss (scratch copy of b7c578d's extraction), drift read 0.20 %
at tt (0.61 with them) and 0.80 at ff_cold (0.93). The dummy's drain bar 0.4 um further out, or its
N link at the foot of N, leaves 0.24..0.25 fF: the coupling is the cell's own. ck8's 0.34 fF less
than ck0 moves drift by 0.03. The dummy's N is the stage's to re-set against the drawing.

**Layout fault.** tests/faults/vcdl_bt_tracks_swapped.patch rebased (its note: bt1 on the 2.8 um
plates, bt2 on the 2.0). DRC stays clean; the scratch configuration with the `[[fault]]` reports
"caught by lvs:vcdl: Xa0/XC1 is cap_mim_m3_1 area=4 in the schematic and area=7.84 in the layout; ...".
