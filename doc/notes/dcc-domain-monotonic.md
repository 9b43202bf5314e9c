# dcc: one supply domain a stage made the code non-monotonic

**Failed.** Third cut, 8 stages a path, the 3 LSBs moving one stage's follower at a time to the
next tap (build/work/dcc/n, ss_hot, 800 MHz, pol 0 at 60 % input): code 1 slimmed by 11.5 ps,
code 2 by 1.7 ps, code 3 by 16.7 ps. The replica's rising edge at code 2 was 4.5 ps earlier than at
code 1 (edge probe of every stage).

**Cause.** A stage on a lower vr rises later but also falls earlier: its high level is lower, so
there is less to pull down, and the next stage's PMOS opens sooner. Moving one stage moves the
edge that it carries down on one polarity and up on the other; every other domain in the code
order was a "falling" one for the edge that sets s.

**Fix.** A domain is now a pair: stage i of half A and stage i of half B, which turn opposite ways
for every edge (a half has an odd count of inversions). Each code step moves one such pair, so
each edge gets one later rise and one earlier fall; the rise wins (code 1 +14 ps, code 2 -4.5 ps
on that probe). The chains went to 8 stages a half so that the 3 LSBs still have 8 domains.
