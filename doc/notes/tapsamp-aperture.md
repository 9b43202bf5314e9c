# tapsamp: sampling aperture a tap late (q1 read 1)

**What failed.** First cut: plain 9T TSPC flip-flops in both ranks, all 16 on one
clock buffer behind the small input inverter. benches/tapsamp.sp (tt) read
q1 = 1 at both duties, and q5 = 0 at 40 % (01-pattern shifted by one tap:
40 % gave q1,q6,q7,q8; expected q5..q8). A sliding-edge bench (tap edge
stepped 4 ps a cycle past ck0) put the rising-tap aperture at +164 ps and
the falling-tap aperture at +52 ps after ck0, against T/8 = 156 ps.

**Cause.** One ~1.5 um input gate and one buffer into ~65 fF of flop clock
gates and wire: the internal clock crossed mid-rail 120-160 ps after ck0,
with a ~200 ps edge. In a plain TSPC the first stage's x pull-down is not
clocked, so a tap that rises after clk still pulls x down and stops y's
discharge until y is low: the rising-tap aperture follows the slow clock.

**Fix.** (1) Rank 2 runs on its own inverted clock (clk2 = not clki: it
samples on clki's falling edge, half a cycle after rank 1 has settled), so
the rank-1 buffer drives half the load. (2) Rank 1 is a new leaf,
tapsamp_smp: an NMOS gated by clkb (the small inverter's output, the earliest
internal clock) in series with the x pull-down, so x is frozen both ways once
clkb falls; the rising-tap aperture is set by clkb. (3) The clocked x pull-up
PMOS is L = 0.5 um, so a falling tap must arrive earlier to raise x before
the pull-up closes. Result (tt, 800 MHz, sliding-edge deck): rising-tap
aperture +12 ps, falling-tap +20 ps after ck0. benches/tapsamp.sp now reads
the expected pattern (k > 8(1-D)) at 40 % and 60 %.

**Left open.** The 40 % case puts tap 5's falling edge 31 ps after ck0 and
tap 8's rising edge on ck0, so the bench's pattern holds only for apertures
in 0..31 ps; tt gives 11-12 ps each side. Lock itself needs q7 = 1 and q1 = 0
only, which holds for any aperture within about +-130 ps at 800 MHz.

**Corners (same decks, corner swapped in the run folder).** Sliding-edge
apertures, rising/falling tap: ss_hot +4 / +44 ps, ff_cold +12 / +12 ps.
At ss_hot benches/tapsamp.sp read q5 = 0 at 40 % (one error; q1 = 0 and
q7 = q8 = 1 hold) and the 60 % pattern was right.

**Second fix.** With the taps loaded as in the top (8 fF route each), the
falling-tap aperture was 27 ps at tt and past +48 ps at ss_hot (sliding-edge
deck in build/work/small/dev, ap.sp), so 40 % failed at tt too. The x
pull-up shut late in clki's slow rise. MP2 is now pfet_01v8_hvt 0.53/0.5: it
turns off earlier in that edge. Falling-tap aperture 8 / 21 / 15 ps and
rising 17 / 16 / 16 ps at tt / ss_hot / ff_cold (same deck, signoff's
.spiceinit). The width is sensitive: 0.5 gives ~0 ps, 0.6 gives 33 ps at
ss_hot, and 0.54 stops ngspice at ff_cold (timestep too small at the first
point, only under ngbehavior=hsa). The bench now reads the true pattern at
40, 50 and 60 % at all three corners:
`signoff sim signoff/khutap.toml tapsamp --corner C` (schematic).

**Still open: the crossings.** The hvt device's threshold moves with temperature, so the
falling-tap aperture does too: at ss_cold (ss, 1.71 V, -40 C) it is -52 ps and the 50 % case
reads q4 = 1; at ff_hot (ff, 1.71 V, 105 C) the 40 % case reads q5 = 0 (signoff's run.sp of
the tt run with the corner swapped, build/work/small/xc). The lock window holds there
(17.8/19.8 and 20.0/22.1 ps). A stronger rank-1 clock buffer (2x) moved both apertures late
(falling past +48 ps at tt). The aperture wants the x pull-up shut by the same clkb edge that
freezes the pull-down, not by the buffered clki.

