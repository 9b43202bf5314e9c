# dcc: code 0 narrows the pol 1 output by 35 ps at ss_hot (open)

**Failed.** benches/dcc.py at ss_hot, 800 MHz, 40 % input, no mismatch (exploration netlist of the
third cut, build/work/dcc/n/run1): s0_pol1_ps = -35.5, s0_pol0_ps = -5.0, against one LSB (3.1 ps).
The pol 0 point sits above the pol 1 one, so there is no dead zone; the trim ends at 50.1 %.

The built block on the same bench, no mismatch: s0_pol1_ps / s0_pol0_ps = -11.0 / 32.2 at tt and
17.5 / 40.8 at ff_cold (pol 0 read at 60 % input). There the pol 1 code 0 point sits 21 and 23 ps
above the pol 0 one (as read at 40 % and 60 % input): a dead zone for inputs near 50 %. The 40 %
trims still end at 49.8 and 49.6 %.

**Cause.** Edge probe of the same deck at code 0, pol 1: the front inverter widens the inverted
clock by 30 ps (P/N 3, slow input edge from rx); each chain half narrows the high phase it carries,
-79 ps in half A and -102 ps in half B, mostly in the ratioed restorer's slow rise. The halves are
meant to cancel, but half A carries the 460 ps phase and half B the 690 ps one, and at ss_hot the
chain's edges are slow enough that the narrow phase loses more (+24 ps left over). The NAND and
output add +12 and +8 ps back.

**Fix (not made).** A stronger restorer pull-up (0.42 -> 0.84 um) to cut each half's error, then the
front inverter's P/N set against rx's edge; recheck the ladder (the restorer sets part of s).

**Superseded.** The front and back inversions are now NAND copies of the AND behind an input
buffer. The bench's s0_ps is now the gap between pol 1 and pol 0 at the same input. See
dcc-pol-gap.md.
