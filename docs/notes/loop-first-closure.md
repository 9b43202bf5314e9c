# loop: closing the first loop (behavioural, then transistors)

Runs: benches/loop.py at tt, 800 MHz, on tests/cases/behavioural/blocks.spice, then on the
transistor blocks with a plain two-inverter stand-in for the corrector (run folders outside the
project; the stand-in was never part of the project's netlists).

**1. The pump ran before start (behavioural pfd).** The stand-in pfd held only its ref flop in
reset while start was low; fb edges still set dn, and vctrl fell 0.2 V before start. Cause: the
plan's "start low holds it cleared" applies to both flops. Fix: start low clears both (the
transistor pfd does so); the behavioural case was corrected and now starts 123 ps short, as set.

**2. The line read unsettled from a vctrl staircase.** The first line measurement stepped vctrl
every four cycles in one transient. The line's bias takes 10..20 ns to follow a step
(docs/notes/vcdl-bias-settling.md), so each point read the previous one's delay, and points
late in a step read as dead. Fix: one transient a point, each from its own operating point
(alterparam and reset in one ngspice run), and the band search held at vtest by the pump's own
preset rather than a source.

**3. The line ate the high pulse at 40 % input duty.** With the corrector's stand-in passing
39 % duty, ck0 came out at 26..30 % and each stage narrowed it further: in band 2 the clock was
gone by ck4, and in band 1 the line stopped passing it below vctrl ~1.0 V, so the loop, started
from the shortest point it could measure, never locked (locked = 0, errors -140..-240 ps). At
50 % input duty the same loop locked: start 117 ps short, within 10 ps in ~25 cycles, spe 13 ps,
vctrl 0.88 V, 4.7 minutes for 200 cycles. Cause and fix: in the line
(docs/notes/vcdl-pulse-narrowing.md).

**4. ckout stayed high.** In both runs the interpolator's output never toggled (obuf drew no
power): its replica cells are the line's cells and narrowed the picked edge away. Fix: with the
line's cell, see the interp notes.
