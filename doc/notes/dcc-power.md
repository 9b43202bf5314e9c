# dcc: 0.80 mW at tt, against 0.6 mW (open)

**Failed.** Same bench at tt, 800 MHz, 40 % input, trimmed code 128: power_dcc_mw = 0.80 (0.96 at
ff_cold, 0.69 at ss_hot on the exploration netlist).

**Cause.** Sixteen native followers each carry a ~150 k bleed (7..10 uA, 0.26 mW together), the two
reference strings 0.06 mW, and six ratioed restorers draw contention current while their input sits
at vr; the three chains and the pol gates switch the rest.

**Fix (not made).** Halve the bleeds (the chain's own current already loads each follower) and check
that vr still holds its level at 400 MHz.
