# line bench: tap spacing set by the taps' unequal loads

What failed: with the new line's taps on a 4/2 um buffer, the line bench read 10.2 ps spacing error at
ss_hot, 800 MHz (build/work/vcdl/n1ss), worst at k = 1 (146 ps against 156).

Cause: the taps' loads differ (charge into each tap for a 0 -> vdd step, tt, phase code 0): ck0
27.8 fF (sampler clock, pfd ref, two interpolator inputs selected), ck1 23.3, ck2, ck3, ck6, ck7 7.6,
ck4, ck5 15.0, ck8 5.0 fF, plus 8 fF of route each. The interpolator's selected inputs add up to
16 fF with the phase code, so which taps are heavy moves with the code.

Fix: tap buffer 6/3 um (4.5 fF more costs ~4 ps at ss_hot) and dummy loads in blocks/khutap.spice
(4.5 fF on ck1..ck7 for ck0's clock inputs, 7.1 fF on ck8): 5.2 ps at ss_hot, 5.0 ps at ff_cold
(build/work/vcdl/n2ss, n2ff). The code-dependent part is the interpolator's to even out.
