# vcdl: tap spacing with mismatch over 12 ps

What failed: `signoff sim signoff/khutap.toml line -j 2` (run build/work/vcdl/f1, schematic,
800 MHz, line at Td = T): without mismatch the worst spacing error is 3..5 ps, but the eight
mismatch samples read 7.9..22.0 ps at ss_hot, 5.7..16.8 ps at tt and 7.1..15.2 ps at ff_cold.

Cause (estimated, not yet separated by simulation): every edge is timed where a current ramp
crosses a minimum-length device's threshold: the next inverter's pull-down (nfet W 2 L 0.15) and
the tap buffer's first inverter (W 1.5/0.75 L 0.15), each ~10..16 mV of Vt sigma against a ramp of
~9 mV/ps at ss_hot; and the starve P runs at a small overdrive, so its Vt mismatch moves the ramp
current by several per cent. About 2.5..3.5 ps of sigma a tap gap.

Fix: not done. Larger switching devices and a starve P at higher overdrive (longer L, higher
current density) cost speed, and band 0 at 1.35 V already reads 1099 ps at ss_hot against 1190 ps.
The row stays pending.
