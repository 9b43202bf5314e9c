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
(doc/notes/vcdl-bias-settling.md), so each point read the previous one's delay, and points
late in a step read as dead. Fix: one transient a point, each from its own operating point
(alterparam and reset in one ngspice run), and the band search held at vtest by the pump's own
preset rather than a source.

**3. The line ate the high pulse at 40 % input duty.** With the corrector's stand-in passing
39 % duty, ck0 came out at 26..30 % and each stage narrowed it further: in band 2 the clock was
gone by ck4, and in band 1 the line stopped passing it below vctrl ~1.0 V, so the loop, started
from the shortest point it could measure, never locked (locked = 0, errors -140..-240 ps). At
50 % input duty the same loop locked: start 117 ps short, within 10 ps in ~25 cycles, spe 13 ps,
vctrl 0.88 V, 4.7 minutes for 200 cycles. Cause and fix: in the line
(doc/notes/vcdl-pulse-narrowing.md).

**4. ckout stayed high.** In both runs the interpolator's output never toggled (obuf drew no
power): its replica cells are the line's cells and narrowed the picked edge away. Fix: with the
line's cell, see the interp notes.

**5. The loop rang.** With the line's pulse fixed (starve P 40 um), the loop at 40 % duty
(stand-in corrector) overshot from -140 ps to +65 ps and rang with a ~90-cycle period, still
moving 2.8 ps between the halves of the last 64 cycles (locked = 0, spe 6.5 ps). Cause: the
line's bias pole. The stronger starve P doubled the gate load on vbp, and the bias diode's
1/gm at tens of uA put a 10..20 ns pole (8..16 cycles) next to the loop's own 1/a, which with
the pump's memory made the loop second order and underdamped. Fix: the bias branch carries
4x the current through 4x wider diodes and a quarter of the degeneration resistance
(vcdl_bias), so the cells' current is unchanged and the pole is ~4x faster. After it, with all
ten blocks as transistors: locked at every corner, settling within 10 % of the step in 22
(tt), 81 (ss_hot) and 19 (ff_cold) cycles, with no ringing at tt (doc/plots/lock_tt.png).

**Status.** 1, 2, 3 and 5 are fixed; 4 is fixed in the interpolator (doc/notes/interp-no-toggle.md),
and the output was then found inverted (doc/notes/obuf-power-edges.md), also fixed.
