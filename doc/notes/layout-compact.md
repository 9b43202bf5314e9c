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
