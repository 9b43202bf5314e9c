# dutydet: window StrongARM did not resolve at vstart (1.35..1.45 V)

**What failed.** With the first sizing (lvt pfet input pair 2/0.5 um, standard-Vt nfet latch
1/0.3 um) the window comparator's outputs rose only to 0.48/0.98 V at 1.35 V and 0.28/0.39 V at
1.45 V within the 5 ns strobe (win.sp, tt): neither side crossed the output inverter's trip, the
SR latch kept its old state, and vdec was stuck.

**Cause.** The pfet input pair sees Vsg ~0.45 V at vstart (|Vt| of pfet_01v8_lvt ~0.33 V at
100 nA/sq), so it gives little current, and the standard nfet latch (Vt ~0.5..0.6 V) does not
regenerate until xa/xb climb that far. An nfet input pair is no answer: at vlo (0.40 V) it is off
(nfet_01v8 Vt 0.58 V, nfet_01v8_lvt 0.47 V at L = 0.5 um), hence the pfet pair in the first place.

**Fix.** Input pair 4/0.35 um (lvt, about 3x the W/L) and lvt latch nfets 1/0.15 um. Decisions are
right to +-5 mV from 0.35 to 1.45 V at tt (win.sp). Not yet checked at ss_hot or ff_cold.
