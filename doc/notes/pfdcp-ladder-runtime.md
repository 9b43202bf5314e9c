# pfdcp: the ladder made each transient 4x slower

**What failed.** signoff wants every listed cell instanced, so the pump bench carries the
whole dcc for its ladder. With the old deck's shape (seven transients of 25 ns at 2 ps), one
transient took 135 s with the dcc against 35 s with dcc_ref alone (ss_hot, a copy of the run
deck in build/r25/speed, ngspice -b, one thread, load ~11). The bench ran past 20 minutes, and
signoff timed it out.

**Cause.** The idle corrector adds about four times the pump's devices. Every one of them is
evaluated at every step of every transient.

**Fix.** The deck now has seven pfd + cp legs in one transient: -10 and +10 ps at 0.35 V,
0.8 V and vstart, and zero phase at 0.8 V. Each leg has its own sources. The run takes 8.3 to
9.9 minutes a corner (`signoff sim build/r25/k.toml pfdcp --corner C`, tt / ss_hot /
ff_cold) against 3.9 minutes for the old deck without the dcc (ss_hot). The charges agree with
the old deck within 0.001 fC at 0.35 V and 0.8 V (ss_hot), and the reset pulse within
0.003 ps.
