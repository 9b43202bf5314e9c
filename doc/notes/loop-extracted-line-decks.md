# loop bench: the extracted line reads differently in each deck

**What failed.** The first loop bench runs on the extracted line (`signoff sim signoff/khutap.toml
loop --corner C` on 5d46089) stopped or missed at all three corners:
- tt and ss_hot: "the line's delay does not fall with vctrl". The model's grid joins the loop's own
  line curve with four points on the step's path, measured in the model's line deck. At tt the two
  decks put 0.509 V at 1343 ps and 0.506 V at 1305 ps; at ss_hot 0.701 V at 1303 ps and 0.691 V at
  1299 ps.
- ff_cold: "fit points are not all delays". ff_cold now keeps band 2 at 800 MHz (1234 ps at vtest
  against T = 1250) and locks at 1.208 V. The fitted stage, checked at every grid point, lost band
  2's pulse at 0.567 V, 0.6 V under anything the settling run reaches.
- ss_hot, once those ran: the reference run started ck8 3.6 ps early, not 20 ps. The line decks
  read the extracted line 16 ps short of the whole deck at the lock point (33 ps at tt, where the
  run started 12.9 ps late). At 3.6 ps the pump's offset decides the sign of the first cycles, and
  ref_correction_ok read 0 (lock_corners missed).

**Cause.** Not found yet. On the schematic the line decks and the whole deck agreed (the reference
run's first error read -18.6 ps at ss_hot on b0e08b0). With the extracted line they differ by
1..3 %, more where the line is slow.

**Fix (the bench).**
- A curve point within 0.03 V of a path point is left out of the model's grid (PATH_APART).
- The fitted line is built and checked from 0.2 V under the lock point up (FIT_BELOW).
- The reference run places its start once more from the whole deck's own first error, when that
  is more than 12 ps from the aimed 20 ps (ref_first_placed_error_ps prints the first try).

Open: why the decks differ on the extracted line (loop_two_run in signoff/pending).

Runs after the fix (`signoff sim signoff/khutap.toml loop --corner C` on the working tree of
5d46089 with these bench changes): the reference run's first try read +12.91 / -3.63 ps at tt /
ss_hot, placed again -31.61 / -21.54 ps, corrected with the right sign (ref_correction_ok 1); every
loop row met at tt and ss_hot; model_err_pct 0.0 / 3.0.
