# dcc: the diode reference does not spread with the chain, so s_max at ff_cold is short (open)

**Failed.** Third cut, taps as vref + k (vdd - vref), vref an lvt NMOS diode on a native diode fed
from the string (build/work/dcc/n, uniform string, pol 0 at 60 % input, 800 MHz): at the tap where
ss_hot gives s = 522 ps, ff_cold gives 250 ps (2.1x). At ss_hot the replica chain eats the 500 ps low
phase beyond s ~550 ps (s falls again: 550 ps at k = 0.375, 466 ps at k = 0.28). The ladder stops at
k = 0.42, so s_max at ff_cold is ~250 ps against 325 ps.

**Cause.** vref came out the same at every corner (1.17 V with an L = 1 diode at W 0.42; 1.03 / 1.06 V
at W 0.84, ss_hot / ff_cold). The string current is (vdd - vref)/R: 1.6x higher at ff_cold (1.89 V,
low res corner), which cancels the diode's threshold and mobility spread. A smaller native follower
(W 0.84 L 0.9) only added 0.2 V to its Vgs at both corners alike. The chain at ss_hot needs ~0.05 V
more vr than at ff_cold at the bottom tap; it gets ~0.01 V.

The bench on the built block (no mismatch) reads s_max 229 / 260 ps at ff_cold, 361 / 392 ps at tt
(pol 1 / pol 0); the exploration netlist at ss_hot 486 / 501 ps.

**Fix (not made).** Feed the stack from a current that does not rise at ff_cold (a replica bias, or
a resistor from vref rather than from vdd), or let the stack hold a chain-like replica (lvt PMOS and
NMOS diodes in strong inversion at a fixed current); or stretch the ss_hot limit with faster edges
in the replica chain. The bench's smax_pol0_ps / smax_pol1_ps at ff_cold are the figures to watch.
