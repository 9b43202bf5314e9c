# loop: the calibration's operating point hung at ff_cold

**What failed.** The loop bench at ff_cold, 800 MHz, 40 % in, on the corrector with the NAND pol
inversions: the calibration deck of pol 1 stopped in ngspice's operating point at code 32, after
codes 0 and 16, for over 10 minutes (a `signoff sim loop --corner ff_cold` run, and three more like it). The model bench's line deck stopped the same way at its pol 1 trim points in CI's
signoff run of 6458dc5 (ff_cold, 400 and 800 MHz) and met its 30-minute limit. Iteration, gmin
stepping and source stepping all fail on the whole top deck, so each code's operating point
comes from the last method, a pseudo-transient.

**Cause.** After `reset` the default pseudo-transient (100 ns steps, 10 us) starts from the last
code's state and stalls. The same code alone, from zero, converged in about 1.7 minutes.

**First fix, wrong at ff_cold.** `optran 0 0 0 1n 20n 0` (a 20 ns pseudo-transient, no
iteration or stepping) ran every code, but it leaves the corrector's follower supplies short of
their operating point at ff_cold: pol 1, code 32 read 60.32 % against 47.98 % from the full
operating point (same deck, schematic). CI's signoff run of 6458dc5 then calibrated ff_cold to
pol 1 code 8 (49.9 % on its curve) and the loop ended at 46.30 %. At ss_hot and tt the curve was
the same to 0.01 % with and without it.

**Fix (benches/loop.py held decks, benches/model_blocks.py line deck).** `optran 0 0 0 1n 1u 0`:
1 ns steps for 1 us. Codes 0, 16 and 32 of pol 1 at ff_cold read 46.99, 47.20 and 47.52 % in one
deck, about a minute a code; 200 ns read code 32 at 47.46 %, the full operating point 47.98 %.
