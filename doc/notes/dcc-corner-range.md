# dcc: trim range and LSB do not hold across corners (open)

**Failed.** The ladder's code taps span 1.0 down to 0.861 vdd. They were placed to make the tt steps
equal, with s_max about 430 ps at tt. An exploration deck ran one delay path (two sections on a
follower) against the tap fraction f = tap/vdd at each corner:

| f | tt delay | ff_cold delay | ss_hot delay |
|---|---|---|---|
| 1.00 | 491 ps (vr 1.06 V) | 325 ps (vr 1.17 V) | 800 ps (vr 0.96 V) |
| 0.94 | 605 | 378 | stops switching (vr 0.87 V) |
| 0.85 | 1000 | 529 | - |
| 0.79 | stops (vr 0.74 V) | 756 | - |

Over the same taps, ff_cold gives about 0.45x the tt range: roughly 190 ps for f down to 0.86,
against a spec of >= 325 ps. At ss_hot the path stops switching below f of about 0.94, which is code
~30 on the present ladder. A tap span that gives ff_cold its 325 ps (f ~0.80) would stop the clock
at tt and at ss_hot. The bench figures at each corner are in the report of this cut
(benches/dcc_trim.sp at tt; the same staircase at ff_cold and ss_hot).

**Cause.** The ladder is a fraction of vdd, and vr = tap - Vgs(follower). The supply (1.71 against
1.89 V) and the follower's Vgs add up: at the top tap vr is 0.96 V at ss_hot and 1.17 V at ff_cold.
The chain's delay grows steeply as vr nears the lvt thresholds (about 0.8 V for the level shifter at
ss_hot), so the delay difference at a given code differs by 3-4x between corners. The plan allows
~2x (s_max >= 325 ps at ff_cold with LSB <= 7.5 ps at ss_hot needs s(ss_hot)/s(ff_cold) <= 2.9,
even with perfectly even steps).

**Fix (not yet made).** The code taps need to track the devices rather than vdd. Candidates:
(1) Reference the bottom of the code string to a diode-connected lvt NMOS in series with a resistor
from vdd, so the span in vr, not in tap voltage, is what stays fixed. (2) Hold vr with a replica
loop (an amplifier servoing a replica chain) instead of an open follower. (3) Drop the vr scheme:
current-starve the chain from a ladder-set bias, whose corner ratio is nearer 2.
Each of these is a departure from architecture.md's dcc row and needs the plan changed. Until one is
made, the trim covers the 40 % -> 50 % case at tt and ff_cold (about 125 ps of widening at
800 MHz), but not the ss_hot end of the code range.

**Second cut.** The vr supply is gone: each path is a full-swing starved chain whose current is
(tap - Vgs)/R from a follower with res_high_po at its source (candidate 3 above). Measured with
benches/dcc_trim.sp (code 127, 40 %, 800 MHz): see dcc-range-budget.md for the corner figures.

**Superseded.** The third cut (blocks/dcc.spice) is the specification's form: the chains carry the wide
phase on native-follower supplies, with level restorers; see dcc-pol-gate-offset.md,
dcc-domain-monotonic.md and dcc-reference-tracking.md.
