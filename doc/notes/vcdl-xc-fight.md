# vcdl: fixed-strength cross-couple slowed the line and stalled it at low current

What failed: with unstarved weak cross-coupled inverters (W 0.42, L 0.4..0.5) between the rails, band 0
ran 1310 ps at vctrl 1.35 V (target <= 800) and the line stopped passing edges at vctrl 0.35 V (800 MHz).
Without them it ran ~35 % faster, but the rails drifted apart by ~130 ps a stage.

Cause: a fixed-strength latch is weak against the starve current only at the top of the range. At the floor
current it is about as strong as the starved cell, so each stage must first overpower it and at 0.35 V it
cannot. Its long-L gates also added ~4 fF on every node.

Fix: vcdl_xc is starved from the line's own vbp/vbn through one shared P and N device (1/2 of a cell's),
with minimum-size inverters. It scales with vctrl, so it never outdrives a cell, and it adds <1 fF of gate.
Band 0 at 1.35 V went from 1310 ps to 741 ps (tt, schematic), for 2 more MOSFETs a stage.
