# interp: the replica was the old line's stage

What failed. The line was rebuilt (blocks/vcdl.spice: two inverters a tap, only the pull-up starved,
its own V-to-I vcdl_vi, smaller band caps). The interpolator's replica stages were still the old
line's cell (xschem/vcdl_cell) on a copy of the old V-to-I, so A and B no longer followed the line's
ramp: band steps, vctrl slope and floor all differed from the taps they interpolate.

Cause. The replica borrowed the line's leaf cells by name; the new line stopped using them.

Fix. interp_rep, the new line's stage with its band caps and switches, starved on both sides (the
line's fast pull-down would give the blend a sharp falling edge), and interp_bias, a copy of
vcdl_vi with a mirror into an N diode. Starve P 27 um and N 6.5 um set A and B at 1.3..1.5 tap
spacings at tt, 800 MHz, band 1 (design deck, ideal taps: dnl 0.05 LSB). The interpolator no
longer includes any of the line's files; a replica is a copy, and must be copied again when the
line's stage or V-to-I changes.
