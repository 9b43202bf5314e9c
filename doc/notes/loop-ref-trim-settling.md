# loop: the reference run read the corrector before its followers settled

**What failed.** CI's loop bench at ss_hot on 7def31f (`.ci/run` on a clean clone): the ten
reference cycles of the whole transistor deck read ckout's duty 61.18 % with the trim at pol 0,
code 87, where the calibration had read 56.74 / 48.25 % at codes 64 / 96, and 26 of the
sampler's 62 reads wrong at q5. At tt (pol 1, code 27) the same run read 50.27 %, 0 wrong.

**Cause.** The logic drives its strap's trim code only once rst_n is released, so the deck's
operating point (t = 0) holds the corrector at code 0 (68.57 % at ss_hot). Its follower
supplies take far longer than the run's 34 cycles to follow the step to code 87; the long
transistor loop (300..400 cycles) hides it, the ten cycles do not. ckout's duty then crossed
the sampler's q5 boundary too.

**Fix.** In the reference run the deck holds pol and t7..t0 at the strap's code from t = 0
(loop_deck's hold_codes; the logic's trim outputs are left unconnected there), so the operating
point is the trimmed corrector's. The band pins stay the logic's.
