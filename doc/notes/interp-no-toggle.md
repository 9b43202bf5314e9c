# interp: out never toggled in the loop (tree too slow for the new replica cell)

What failed. Closed loop, tt, 800 MHz, input duty 40 %, code 0, band 1: ckout stayed high, obuf drew no
power. Reproduced on the block (run folder deck lb.tmpl: the real vcdl, its in from an inverter pair on a
50 ohm / 80 ps source, taps loaded as in the loop, interp -> obuf -> 250 fF; vctrl 0.75 V, band 1, code 0):
the taps carried 37..41 % duty, but the tree output ma rose to only 1.13 V (mb 1.06 V), ea fell only to
0.25 V and eb to 0.67 V, and out peaked at 0.83 V: it never crossed the obuf's trip point.

Cause. The line's cell grew to a 4.5/1.5 um switch pair (40 um starve P). Two copies a path put ~12 um of
gate on the end of a three-TG tree that already follows a slow tap (~300 ps rise at 0.75 V): the tree's RC
low-passed the ~500 ps high pulse to ~1.1 V, so the replica never switched fully. Behind it a second fault:
with the blend's P stack at 0.84 um (enable L = 0.5) out rose ~3x slower than it fell, and even with a
squared replica edge the out pulse came out 7..13 % of duty narrower than the tap's (out 28 % for a 41 %
tap; 18 % with two inverters but the old blend).

Fix. (1) interp_buf, two small inverters after each tree (first 0.84/0.84 um: ~2 fF on the tree and a trip
below mid that puts back the ~2 % the tree's clipped rise takes off a high pulse; second 1/2 um), and one
vcdl_cell a path (eight blend inputs are about one tap's load for the new cell). (2) Blend P input 1.26 um
and P enable 2.5/0.5 um, so out's rise matches its fall. Device count 206 -> 200.
After it (same deck, tt, duty at 0.9 V; out against the tap it picks; code 0 unless said), out toggles in
every case: 800 MHz band 1 vctrl 0.75 V, input duty 35/50/60 %: ck0 35.1/51.7/63.1 %, out 31.9/53.8/67.3 %
(40 %: 40.6 -> 39.9 %, same sizes with 1 fF rather than 0.5 fF of wire on ma); 40 % at vctrl 0.5 V: 39.0 -> 36.6 %, at 1.0 V: 40.4 -> 40.6 %; code 4 (ck0 40.8,
ck1 37.0): 37.7 %; code 7: 35.3 %; 400 MHz 40 %, band 2 at 0.57 V: 42.4 -> 42.2 %, band 3 at 0.84 V code 4:
41.8/39.2 -> 40.6 %. Out stays within ~3 % of its tap, and, like any slew-limited chain, moves a pulse away
from 50 % (35 % -> 32 %, 63 % -> 67 %); the dutydet/dcc trim sees and corrects it at ckout. Power 0.36..0.63 mW.
Code 60 (ck7 with the next ck0) peaks at only 1.42 V at vctrl 0.75 V because this open line is ~230 ps
short, so ck7 and the next ck0 are ~360 ps apart and the two edges no longer overlap; in lock they are T/8.
