# interp: the step across a tap boundary is short

What failed. With the loads fixed (interp-replica-load.md) the step from code 8k+7 to 8k+8 (one unit
from tap k, seven from k+1 -> all eight from k+1) was 0.64..0.72 LSB while the seven steps inside a
tap interval were 0.83..1.23 LSB (benches/interp.sp, tt, 800 MHz, first 9..16 codes). Path A and path B
delays agree within 1 ps (ck0 -> ma 216 ps, ck1 -> mb 220 ps; ma -> ea 162 ps, mb -> eb 159 ps), so it is
the blend, not a path mismatch.

Cause. The shorted outputs moved fast against the tap spacing (10-90 % ~190 ps with 0.15 um enables),
so out followed the ratio of the A pull-ups fighting the B pull-downs instead of integrating their
currents. The fight is asymmetric (NMOS stronger per um than PMOS), so codes with most weight on B come
late and the phase curve bends into the last step. A wider PMOS (1.26, 1.68 um) made it an S-curve
(small first and last steps) and cost input load.

Fix. Enable devices (next to out, gates static) at L = 0.5 um: the weak stacks slow out without loading
ea/eb, so out integrates both edges; steps inside an interval flatten to 1.00..1.11 LSB. The boundary
step stays at ~0.73 LSB: dnl_lsb ~0.27 at 800 MHz, inside the 0.5 LSB limit with margin, but it is the
block's largest error. Not tried yet: unequal unit weights, or measuring after the obuf's first stage.
