# layout: LVS refuses blocks/vcdl.spice while it holds the estimated wire loads

What failed: `signoff run signoff/vcdl.toml --only lvs`: "the schematic holds ideal elements, which
can't be drawn: Cwa0, Cwb0, ... and 13 more".

Cause: the 18 capacitors Cwa0..Cwb8 (1 fF each) stand in for wiring that the drawn cell now has.

Fix (not in the layout's files): drop the Cw lines from blocks/vcdl.spice when vcdl gets its layout key
in signoff/khutap.toml and the loop is re-set on the extracted line. With a copy of the schematic without them
(build/work/layout/vcdl.spice, `signoff run build/work/layout/vcdl_nocw.toml --only lvs`) the drawn
cell matches: 222 devices and 16 ports, sizes within 1 % (RF as 8 x 11.75 um legs, PS as 6 x 5 um,
MV as 8 x 4 um fingers).
