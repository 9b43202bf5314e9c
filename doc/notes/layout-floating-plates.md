# layout: the bands' bottom plates load band 0

What failed: the extracted line of the re-sized stage read band 0 at vstart 1251.8 ps at ss_hot, against
1033.3 on the schematic and an aim of 1060, though a and b carried the schematic's 6.8 / 7.0 fF.

Cause: a band that is off floats its bottom plate c_k, which then loads out through the MIM. The
schematic gives c_k only its switch's drain. Drawn, each plate had 2.4..3.0 fF more: its m3 and end
contact over the substrate and the N side's vss stripes (1.1..1.6 fF), the bt tracks under it (0.4..1.0),
in's track beside plate 0 (0.7). Through 19 fF of MIM, 1 fF on every plate costs about 2 fF on the node.

| ss_hot, ps | vstart b0 | vtest b0 | min_delay | c_k to all but own out, fF a plate |
|---|---|---|---|---|
| schematic | 1033.3 | 1059.6 | 1009.6 | 0 |
| pairs redrawn, tracks under the plates | 1251.8 | 1287.7 | 1225.9 | 2.4..3.0 |
| same, every c_k capacitance but to its out dropped | 1040.7 | 1066.9 | 1023.5 | 0 |
| bt tracks in the gaps, in / out 0.5 um over plate 0 | 1238.9 | 1272.3 | 1201.6 | 2.3..2.5 |
| MIM end contact at 0.4 um (drawn) | 1219.0 | 1250.4 | 1189.1 | 2.1..2.3 |
| same, c_k capacitances dropped | 1044.8 | 1071.3 | 1025.9 | 0 |

Fix (in the drawing): the bt tracks between the plates, in / out off plate 0, the end contact 0.4 um
from the plate (the kit's generator draws 1.2; DRC stays clean). Tried and dropped: plate 2 lifted 0.5
um off the vss rail and N's two vss stripes joined into one, 116.7 -> 115.9 fF on the plates for 75 um2.
What is left is the plate over the substrate.

Open (the stage's): blocks/vcdl.spice should give each c_k its wiring to vss, 2.2 fF, and the stage be
re-sized against it. A scratch copy with Cwc0..2 = 2.2 fF to vss reads 1196.4 / 1229.6 / 1174.0 ps on
the schematic at ss_hot, within 23 ps of the drawing (the rest: plate edges 1.42 / 1.22 / 1.03 fF drawn
against 0.96 / 0.96 / 0.90, np 10.7 against 9.7). The drawing meets min_delay at three corners (1189.1 /
952.1 / 735.9 ps), at ss_hot by 0.9 ps.

Runs: `signoff sim <scratch copy of signoff/vcdl.toml, the Cw-free efd3e5e schematic> line --corner
ss_hot -j 1` on the bench of eaabfc4, one scratch layout a row; the dropped rows set `extracted` to a copy
of build/extracted/vcdl.spice without those capacitors. Schematic: `signoff sim signoff/vcdl.toml line
--corner ss_hot --schematic`.

Closed by the stage (vcdl_sizes.md, 05:14 and 05:25): each switch now stands between out and its
MIM's top plate, and the bottom plates are one m3 sheet on vss. Nothing floats on out when a band is
off. Band 0 at ss_hot, extracted: 1028.5 / 1056.0 ps at vstart / vtest, min_delay 1008.2 ps
(doc/notes/layout-compact.md, "The series bands").
