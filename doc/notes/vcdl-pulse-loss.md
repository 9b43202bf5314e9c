# vcdl: the pseudo-differential line lost the pulse at ss_hot

What failed: on the line bench (benches/line.py, ss_hot, schematic), the pseudo-differential line
of one starved inverter per rail passed an 800 MHz 40 % clock in band 0 only; bands 1..3 lost it
at every vctrl, and no band passed a 400 MHz 40 % clock at 0.35 V (tap 3 or earlier stayed flat).
Band 0 at 1.35 V read 1154 ps, tap spacing at lock 40 ps.

Cause: both edges of every rail were starved ramps. A ramp needs about two stage delays to reach
the rail, so a phase shorter than that starts the next edge from part way and shrinks at every
stage (the note vcdl-pulse-narrowing.md saw the same at tt). A second try, pull-down-only
starving with an unstarved P restoring the other edge, still ate the pulse: the standard-Vt P
needs its input far below vdd - |Vtp| to beat the starve current, so its "fast" edge waited on
the slow ramp.

Fix: each tap is two inverters with the pull-up alone starved (lvt P, 2L) and a full-strength
N pull-down. The rising ramp of one node is ended by the next inverter's N, which turns on near
Vtn; a pulse loses one ramp on the first inverter and gets it back on the second, so it passes
while each phase is longer than one ramp (Td/16). Taps are buffered (two inverters) so the
sampler and interpolator loads stay off the line; the A nodes carry a matching dummy input.
Result (`signoff sim signoff/khutap.toml line -j 2`, run build/work/vcdl/f1, schematic): at
ss_hot every band passes 400 MHz 40 % at 0.35 V and bands 0 and 1 pass 800 MHz 40 % over
0.35..1.35 V; bands 2 and 3 pass 800 MHz only from 1.25 V (their Td there is 2.1..3.1 ns).
