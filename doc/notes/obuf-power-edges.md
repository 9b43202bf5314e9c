# obuf: edges against the 1.2 mW budget; a fingered last stage came out slower

**What failed (1).** The 1.2 mW budget and "edges well under 100 ps" pull against each other. The
250 fF alone is 0.65 mW; outb's quarter-scale stage and ~60 fF load take 0.19 mW, S1+S2 0.25 mW,
and the last stage's own junctions and crowbar current the rest. Sizing sweep (run folder,
sz3.sp, tt, device form as in the leaf):

| S3 n/p um | S2 n um | out rise/fall ps | outb rise/fall ps | mW |
|---|---|---|---|---|
| 12/30 | 3.5 | 81 / 67 | 85 / 75 | 1.21 |
| 13/32.5 | 4 | 76 / 63 | 81 / 73 | 1.24 |
| 14/35 | 4 | 72 / 60 | 74 / 65 | 1.27 |
| 16/40 | 4.5 | 65 / 54 | 68 / 61 | 1.32 |

**Choice.** 12/30 um, at the budget; rise 81 ps leaves ~20 % to 100 ps before extraction. The
plan may trade 0.04..0.07 mW of margin for 5..9 ps by the next rows.

**What failed (2).** To cut junction capacitance the last stage was tried as four fingers
(nf = 4, drains shared, ad halved) with nrd = 0.29/W_finger. Rise went from 81 to 113 ps.

**Cause.** The kit model takes nrd/nrs as squares of series diffusion for the whole device, so a
per-finger value four times the nf = 1 value added ~80 ohm in series with the 250 fF (checked in
nf.sp: nf = 4 with no nrd matched nf = 1).

**Fix.** Back to nf = 1 in the template's form (ad = 0.29 W, nrd = 0.29/W). Fingered devices
belong to layout; when drawn, extraction gives the real junctions and series resistance.

**Polarity (found in the first closed loop).** The three tapered stages inverted the clock:
the loop at tt (40 % input, code 0) printed ckout duty 62.55 %, the complement of the tap's,
so ckout's rising edge came from the taps' falling edge, which rides on the duty. Fix: a first
inverter (obuf_pre, 1/2.5 um) ahead of the three, four stages in all; outb is still the
quarter-scale copy driven from the node one inversion before the last stage. benches/dutydet.sp
had its source's polarity turned to match (its driver inverter plus a non-inverting obuf); the
figures quoted above came from the three-stage buffer, and the bench has not been rerun since.
