# dcc: replica chain stalls on vr with regular-Vt PMOS

**Failed.** The first chain was a set of nfet_01v8/pfet_01v8 inverters on vr (the follower output).
At tt with the follower gate at 1.5 V (vr = 0.82 V), the first node rose only 0.4 V in 500 ps and the
next stage never switched. There was no delay to trim below vr of about 0.9 V.

**Cause.** The follower caps vr at about vdd - Vgs = 1.05 V (tt, top tap), and a small pfet_01v8 has
|Vt| near 0.9 V. Across the whole code range the chain's PMOS worked in or near subthreshold.

**Fix.** The chain inverters are now nfet_01v8_lvt / pfet_01v8_lvt (pfet_lvt at its minimum L of
0.35 um). The chain then switches down to vr of about 0.8 V at tt (exploration decks in the run folder,
tt/ff_cold/ss_hot). The higher Vt of the full-swing devices is kept in the level shifter's pull-ups,
where it helps (see dcc-level-shifter.md).

**Superseded.** The second cut drops the vr supply and the shifter: full-swing current-starved chains
(xschem/dcc_stg.sch), biased by a V-to-I follower on the tap (xschem/dcc_bias.sch).
