# vcdl: slow bands dropped edges at low vctrl

What failed: with a small floor (RF 150 kohm, ~8 uA in the bias diode) the line bench lost edges in
band 3 at vctrl 0.35 and 0.6 V (400 MHz clock) and in band 0 at 0.35 V (800 MHz): pulses shrank stage by
stage and vanished before ck8. Bands 1 and 2 also read non-monotonic at 0.35..0.6 V.

Cause: at the floor current a starved stage in a slow band slews over most of a half period, so each
stage eats into the pulse; the V-to-I (nfet_01v8_lvt) only starts at ~0.5 V, so below that the floor alone
sets the current. Part of the non-monotonic reading was the bench: it measured 11 ns after each vctrl step,
before the bias (starve gates ~1 pF on a ~10 kohm diode node) had settled.

Fix: floor raised to ~12 uA (RF 98 kohm) and the V-to-I made steeper (RV 11 kohm) so each band still
spans >= 1.9x over 0.35..1.35 V; the staircase measures 20 ns after each step. Band 3 at 0.35 V now runs
3.7 ns at tt with a 400 MHz clock. Still open: band 3 with vctrl at 0 V does not pass a 400 MHz clock
(band 0 does, at 800 MHz). The sequence's recovery goes back to band 0 at vtest, so this is held
acceptable, but the logic bench's "clock stopped and restarted" case should confirm it.
