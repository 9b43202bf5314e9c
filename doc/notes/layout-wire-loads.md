# layout: the drawn line's nodes carry 8.6..8.9 fF of wiring, not 1 fF

What failed: blocks/vcdl.spice estimates 1 fF a node (Cwa*, Cwb*). Magic's capacitance-only extraction of
the drawn cell (`signoff extract signoff/vcdl.toml vcdl`, build/extracted/vcdl.spice) gives:

| net | wiring, fF | largest parts |
|---|---|---|
| a0..a8 | 8.61..8.63 | vss 2.5, vdd 1.0, bands' bottom plates 1.9, vbp+bt 1.2, np 0.5, b neighbours 0.9, dummy's m 0.3 |
| b0..b7 / b8 | 8.92 / 8.76 | as a, tap's m in place of the dummy's |
| ck0..ck8 | 4.58..4.62 | m4 strip to the top edge |
| in | 1.93 | |
| vbp | 90.5 | 230 um of track and 18 PS gate bars |
| bt0, bt1, bt2 | 47.7, 63.2, 52.1 | |
| all wiring | 834.4 | signoff's area 4922 um2; drawn outline 255.8 x 19.2 um |

Cause: a hop is one inverter plus the dummy or tap, 12.0 and 13.6 um, set by the band row (10.4 um: three
MIMs at 1.35 um clearance, doc/notes/layout-mim-clearance.md). Metal that narrow is mostly fringe,
~0.08 fF/um on any layer. The 1.9 fF to the bottom plates is the generator's m4 top-plate contact over the
m3 plate, in parallel with each MIM: it makes the bands about 7 % larger and does not load band 0.
Moving the out track to m3 and 0.7 um clear of the m2 tracks took 0.3 fF off.

Fix (open): the loop is re-set on the extracted netlist with the Cw lines dropped. Not
simulated yet in the loop.
A narrower inverter needs the bands off the row (over the P region, bottom plates brought down on m3).

**The extracted line (open).** signoff/vcdl.toml's line bench (benches/line.py: the extracted vcdl with
the pfd, tapsamp and interp schematics on its taps), `signoff sim signoff/vcdl.toml line --corner
C`: min_delay_ps 1731 / 1349 / 1063 at ss_hot / tt / ff_cold (schematic 1089 / 844 / 667; limit
1190); at ss_hot max_delay_ps 6341, overlap 68.6 %, and band 0 passes no point under 1681 ps up to
1.99 V, so no band reaches T = 1250 ps at 800 MHz (at tt neither). The
stage must be redrawn smaller or made stronger for the drawn loads; the schematic's 1 fF a node
was an estimate that the drawing does not meet.
