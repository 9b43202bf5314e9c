# loop: the loop bench ran 33..52 minutes a corner

**What failed.** CI's run of 773d1af: tt 37, ss_hot 33, ff_cold 52 minutes (ff_cold: line 5.9,
calibration 8.4, loop 28.6 at a fixed 320 cycles, model 8.9). The specification allows 30.

**Cause.** The loop ran a fixed 320 cycles whatever the corner needed; the model's block runs
came last and measured the line's 21-point grid a second time; every line point ran 12 cycles
from its operating point; the eleven calibration codes ran one after another.

**Fix (benches/loop.py, model_blocks.py).**
- Line points run 7 cycles at 800 MHz (read past 6 ns, as the model bench reads its grid).
- The model uses the loop bench's own curve; its own runs are the four path points and the
  stepped point, the pump deck and the AC on vctrl: one process, beside the calibration.
- Calibration: code 0, then two decks of codes; the second runs in whichever of the two
  threads is free first. Two ngspice at once at most.
- The loop's length is a count from the model: start (24) + max(1.5 n_model + 64, 1.25 x its
  entry into tapsamp's fine window + 168 for the logic's flag) + 8, floor 160; 320 where the
  model failed. The flag came 150 cycles after the error entered the window (L2, ff_cold).

| run (schematic, 800 MHz, 40 %) | line | model | calibration | loop (cycles) | total |
|---|---|---|---|---|---|
| CI, 773d1af, ss_hot | 3.0 | 4.6 | 3.0 | 22.0 (320) | 33 |
| CI, 773d1af, ff_cold | 5.9 | 8.9 | 8.4 | 28.6 (320) | 52 |
| L1 ss_hot (model before the loop, 2 cal decks) | 1.04 | 2.46 | 1.22 | 15.9 (329) | 20.9 |
| L2 ff_cold (same) | 2.85 | 3.61 | 3.94 | 22.2 (269) | 32.9 |
| L3 ss_hot (model beside the calibration) | 1.49 | 2.45 | 2.82 (both) | 23.9 (395) | 28.6 |
| L6 tt (and the measured window) | 2.33 | 3.22 | 3.22 (both) | 24.9 (368) | 30.9 |

**Still open.** The logic's flag needs ~150 cycles after the error is inside the fine window,
and the larger C_loop (model-bandwidth-band3.md) with the window comparator's slow capacitor
(loop-model-agreement.md) makes the approach slow. L1 and L2 ended before the flag rose
(logic_locked = 0; flag at cycle 328 of 329, 264 of 269); the length rule above came from them.
At ff_cold each loop cycle costs 5 s, so 270..300 cycles alone take 22..25 minutes. These
runs shared the 8 cores with other benches (load ~6); L6's line took 2.33 minutes
against 1.3 unloaded.

**Seen on the way.** L3 (ss_hot, 395 cycles) held the error (spe 7.1 ps) but the logic's flag
never rose. The same deck run again with q1..q8, qe, ql, vdec saved and 352 cycles
(build/work/loop/D3) flagged at cycle ~328. Not explained; the cosim is the suspect. L7
(ff_cold, this bench) stopped in calibration: the dcc of the 20:40 tree failed its operating
point at pol 1, code 16 (`Transient op failed`, node xk.xdcc.pb5).

**CI's run of 44de2e7.** line + calibration (with the detector's run and the model's beside it)
+ loop (cycles) = bench: tt 1.15 + 3.36 + 25.82 (389) = 30.71, ss_hot 1.15 + 3.27 + 26.03 (451) =
30.82, ff_cold 2.89 + 7.55 + 28.58 (310) = 40.12 minutes. Alone (three loops and one dcc bench
on 8 cores, build/work/me/loop2_C): 25.1, 24.3 and 32.4. ff_cold's line and calibration take
twice tt's, and its loop cycle costs ~5.5 s under CI's load.

## The settling run's 2.7 s a ns at ff_cold (CI 126550e: 21.1 minutes, 370 cycles)

Its deck cut to 40 cycles (build/exp on 2126a71's tree: the fitted line, divider and clock from a
made-up band-2 curve near 1.19 V, pol 1 code 70, the logic in d_cosim; `ngspice -b` with the
run's .spiceinit and `rusage all`, beside five other runs):

| deck, 40 cycles | accepted / rejected timepoints | iterations | analysis, s |
|---|---|---|---|
| as the bench writes it | 5996 / 1916 | 31685 | 132.1 |
| tapsamp out | 6064 / 1963 | 30777 | 57.8 |
| `.options trtol=10` (7) | 5996 / 1916 | 31685 | 122.6 (load) |
| `.options bypass=1` | 6010 / 1922 | 31774 | 111.9 |
| ckin and the fitted clock as smooth sources (no corners) | 4926 / 2249 | 29862 | 117.9 |

- ~150 accepted and ~48 rejected timepoints a cycle, four Newton iterations each: the steps
  (median 7.8 ps) are not set by the truncation error (trtol moved no count) but by breakpoints
  and rejections. The small steps sit at the corners of the two pulse sources (ckin and the
  fitted corrector's clock); smooth sources cut the accepted points by a fifth but raised the
  rejections, 6 % fewer iterations in all.
- tapsamp sets none of the timepoints but 57 % of the load time (1.8 of 3.1 ms an iteration).
- bypass=1 moved the cycle's phase error by up to 0.76 ps, the smooth sources by 1.35 ps, against
  the bench's own run: neither is kept. What rejects a quarter of the steps is not found yet.
