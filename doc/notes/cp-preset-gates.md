# cp: preset pass gates too weak at 1.25..1.35 V

**What failed.** With the first cp_preset (pass gates of regular 1 um devices), vctrl preset from 0.35 V
toward vtest (1.25 V behind 30 kohm) was still 59 mV short after 280 ns at tt (benches/pfdcp.sp, section 4).

**Cause.** At 1.25..1.35 V the NMOS has only 0.45..0.55 V of gate drive. The PMOS has 1.25..1.35 V against a
|Vt| of ~1 V. Both are nearly off, and there are two gates in series (the mux and the enable).

**Fix.** The PMOS of each pass gate is pfet_01v8_lvt 3 x 0.35 um (|Vt| ~0.5 V). That gives ~2 kohm each, small
beside the ladder's 30 kohm. Settling to 1 % of the step is now 345 ns (vtest, from 0.35 V) and 335 ns (vstart,
from vtest) at tt, and 362 / 347 ns at ss_hot. That fits the 400-cycle (500 ns) preset. The floor is the
ladder itself: 2 pF x 30 kohm = 60 ns, i.e. 4.6 tau = 280 ns.
