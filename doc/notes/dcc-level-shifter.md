# dcc: cross-coupled level shifter would not flip at low vr

**Failed.** The first restorer was a plain DCVSL shifter: lvt NMOS pull-downs gated by the chain's
complementary nodes (0..vr), with cross-coupled pfet_01v8 pull-ups. At tt it stopped switching below
vr of about 0.9 V, and at ss_hot below 0.95 V. With the NMOS widened to 3-4 um it switched lower, but
the Miller kick from the 1.8 V drains, together with the heavy gate load, held the low-swing nodes at
mid-rail (seen at ss_hot with vr = 0.78 V). Its fall/rise asymmetry was also 100-300 ps.

**Cause.** The NMOS pull-down, gated at only vr, had to overpower a PMOS with the full 1.8 V on its
gate (at ss_hot 0.42/0.15 gives 57 uA, while a 1 um lvt NMOS at Vgs = 0.8 V gives 24 uA).

**Fix.** A contention-reduced shifter (xschem/dcc_sec.sch): each cross-coupled PMOS sits in series
with a PMOS gated by the same side's low-swing input. With that gate at vr, the series PMOS has only
1.8 - vr of drive and is nearly off (a few uA), so the 1 um lvt NMOS wins easily. When the input goes
to 0, the series PMOS is fully on, so the rising side stays fast. With the same failure test, the tt
floor moved from 0.9 V to about 0.78 V of vr. The two sections of a path alternate polarity, so each
output edge passes one rising and one falling shift. That keeps the range at pol = 0 and pol = 1 alike.

**Superseded.** The second cut drops the vr supply and the shifter: full-swing current-starved chains
(xschem/dcc_stg.sch), biased by a V-to-I follower on the tap (xschem/dcc_bias.sch).
