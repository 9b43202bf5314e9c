# dcc: starved chains lose the short pulse, and wide starve devices lose the trim

**Failed (three ways, one bench family).** Exploration decks (one path, ideal bias or tap source) and
the block bench at tt, 800 MHz, 40 %:
1. Regular pfet switches: each stage fed by a slow ramp rose ~50 ps later than it fell. The
   high pulse shrank by 50-80 ps a stage at code 127 and vanished after stage 5 (pol = 1 then lost
   its widening: 467 ps at code 127 against 505 ps at code 0).
2. With lvt PMOS switches the stages were symmetric, but below ~7.5 uA of bias (per-stage delay
   above ~120 ps) the 500 ps pulse still collapsed; with 1 ns pulses (400 MHz) the same chain kept
   it within 15 ps. It is intersymbol interference: the ramp (about twice the stage delay) has not
   settled when the next edge comes.
3. Starve devices at 8x the diode (W = 8 um) made the path nearly code-independent (s = 150 ps at
   code 127): the starve drain charge shares onto y as soon as the switch turns on.

**Cause.** A starved stage gives s only between its current-independent floor (~60 ps here, set
by the stacked switch) and the ISI limit (~120 ps at a 500 ps pulse). Six stages a path (the device
budget) cap s at roughly 6 x 60 ps.

**Fix (as far as it goes).** Switch pair lvt PMOS 0.42/0.35 with nfet 0.42/0.15 (onsets symmetric
about mid-rail); starve devices 4x the bias diodes (W = 4 / 2 um); the bottom tap kept at ~7 uA of
bias at tt. See dcc-range-budget.md for what is left.

**Superseded.** The third cut (blocks/dcc.spice) is the specification's form: the chains carry the wide
phase on native-follower supplies, with level restorers; see dcc-pol-gate-offset.md,
dcc-domain-monotonic.md and dcc-reference-tracking.md.
