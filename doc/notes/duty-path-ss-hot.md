# duty path: the trim's dead zone at ss_hot is the corrector's, and the interpolator triples it

**What failed.** The loop at ss_hot, 800 MHz, 40 % in, ended at 56.7 % (duty_trimmed 48..52): its
calibration read ckout at 42.5 % for pol 0 code 0 and 57.4 % for pol 1 code 0, so the SAR kept
pol 1 code 0 (CI's signoff run of 773d1af, loop bench, schematic).

**Where.** The calibration deck of that run (`cal_pol0.sp`, `cal_pol1.sp`, first code only) run
again with every stage's node saved; duty over the last 8 cycles:

| node | pol 0, code 0 | pol 1, code 0 |
|---|---|---|
| rx out (ckrx) | 38.25 | 39.50 |
| dcc out (ckd) | 33.42 | 37.42 |
| ck0 | 41.90 | 45.83 |
| ck4 | 43.08 | 47.22 |
| ck8 | 44.36 | 48.50 |
| interp out (ckint) | 42.53 | 54.97 |
| ckout | 42.77 | 55.25 |

**Cause.** Two parts. The corrector's pol 1 path is 4.0 % (50 ps) wider than its pol 0 path at
code 0, where the specification allows one LSB; rx's duty itself moves 1.25 % with pol (its load
changes). The interpolator then turns a 4 % step of its taps into a 12.4 % step at its output:
its duty transfer has a gain of about 3 near 45..48 % at ss_hot, which is also its duty spread
over codes (interp-duty-spread.md).

**Fix.** The corrector's code 0 point at pol 1 within one LSB of pol 0 (dcc); the interpolator's
duty gain near 1 (interp). The run folder was a copy of the CI run's; these figures are from the
schematic.
