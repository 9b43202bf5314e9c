# loop: the calibration's operating point hung at ff_cold

**What failed.** The loop bench at ff_cold, 800 MHz, 40 % in, on the corrector with the NAND pol
inversions: the calibration deck of pol 1 stopped in ngspice's operating point at code 32, after
codes 0 and 16, for over 10 minutes (build/work/me/loop_ff_cold, also the helpers' L7 and cal9,
cal10). Each code's deck reaches its operating point by the last of ngspice's methods, the
pseudo-transient: iteration, gmin stepping and source stepping all fail on the whole top deck.

**Cause.** After `reset` the default pseudo-transient (100 ns steps, 10 us) starts from the last
code's state and stalls. The same code alone, from zero, converged in about 1.7 minutes.

**Fix (benches/loop.py, held decks).** `optran 0 0 0 1n 20n 0`: no iteration or stepping, a
20 ns pseudo-transient with the clock held low. The same deck with it ran codes 0, 16 and 32 at
about 40 s a code (ff_cold, /tmp copy of the run's deck, schematic).
