# interp: the code moved the line (trees on the taps)

What failed. `signoff sim signoff/khutap.toml interp --corner tt --at fin_mhz=800 --at duty_in=40`
(the line then in blocks/vcdl.spice), band 0 at 0.941 V: the line's stage delays,
read every 12 cycles through the 64-code sweep, moved by 10..15 ps with the code (ck0 -> ck1 193 ps
at code 0, 208 ps at code 8; Td 1253..1303 ps against 1273 ps set). The interval sums of the
interpolator followed them, not the line's settled spacing, and dnl_lsb stayed 1.69 after the
blend fix (interp-late-edge.md).

Cause. Each tap drove the first-level TGs of both trees; the picked taps also carried the rest of
their tree (inner nodes, the tree output and its buffer, ~5..8 fF). In band 0 a tap carries ~25 fF,
so the picked stage slowed by ~20 % of its load.

Fix. One small inverter a tap (interp_tapinv, 1/0.42 um, ~2 fF like the two TG drains it replaces)
ahead of both trees; interp_buf drops to one inverter to take the inversion back. The tap now sees
one fixed gate at every code; the same run read Td 1274.8..1276.3 ps through the sweep and
dnl_lsb 0.46, monotonic.
