# interp: S-shaped steps at 400 MHz in the slow bands

What failed. `signoff sim signoff/khutap.toml interp --corner tt --at fin_mhz=400 --at duty_in=40`
(the line then in blocks/vcdl.spice), band 2 at 1.021 V (Td 2524 ps): dnl_lsb 0.64,
monotonic. Every tap interval showed the same shape, small first and last steps and large middle
ones (0.7, 1.1, 1.4, 1.3, 1.1, 0.8, 0.7, 0.9 LSB). The design deck with ideal taps at the same
point read 0.32 LSB with the same shape.

Cause. The replica edges slow with the band, but the blend's output node did not: at 400 MHz in
band 2 out settled fast against the 312 ps spacing and followed the ratio of the A and B units
rather than integrating them (first noted in interp-400mhz-and-tap-pattern.md). Slower replica
edges alone (extra band caps on ea/eb, 1.5x) moved it 0.32 -> 0.28.

Fix. interp_band: the line cell's three band caps and switches on out (off in band 0, so the
800 MHz band-0 point keeps its curve). Ideal taps, band 2, 400 MHz: 0.32 -> 0.21 LSB; the same
bench run: 0.64 -> 0.41 LSB.
