# layout: a rerun of the script doubled the end dummy

What failed: after the end dummy was moved, LVS read XM9p as W=6 and XM9n as W=4 (schematic 3 and 2).

Cause: Magic's `load` opens a .mag left in build/layout by the run before, and the script paints on
top of it; an unmoved device lands on itself and hides the fault.

Fix: `make layout` empties build/layout (*.mag and vcdl.gds) before Magic runs; LVS matches again.
