# loop: what each block costs a cycle of the loop deck

The whole deck's cycle is set by the transistors that switch in it, not by the line alone.
Devices a block (the schematic netlist of signoff's run, kit instances and resistors):

| block | rx | dcc | vcdl | pfd | cp | tapsamp | div8 | interp | obuf | dutydet |
|---|---|---|---|---|---|---|---|---|---|---|
| devices | 4 | 503 | 222 | 50 | 32 | 212 | 40 | 260 | 11 | 67 |

Runs (tt, 800 MHz, 40 %, schematic; the deck of the reference run: logic in d_cosim, vctrl
near lock; the machine shared with other benches, load 9..14 on 8 cores, so every figure is
2..4x CI's). Decks from `signoff sim build/two_run/cost.toml cost` (`python3 benches/loop.py
--cost`), cut to 4 and 16 cycles and run by `ngspice -b` with `rusage all`:

| deck | 4 cycles, s | 16 cycles, s | s a cycle | set-up, s |
|---|---|---|---|---|
| whole | 31.2 | (29 cycles: 7.9 s a cycle with set-up) | ~7 | 57 |
| vcdl fitted (first stage form), the rest transistors | 65.2 (712 time points against 449) | | | 43 |
| dcc fitted, interp and obuf out; vcdl, div8 transistors | 16.3 | | | 10 |
| settling run: vcdl, div8, dcc fitted; interp, obuf out | 10.3 | 41.3 | 2.6 | 5 |
| settling run, tapsamp out too | | 10.6 | <= 0.7 | 5 |

Whole runs of the two-run form at the same load (build/two_run/dev.py, dev2.py; see
loop-two-run.md): the reference run, 34 cycles of the whole deck, 6.65 minutes (11.7 s a cycle
with its set-up); the settling run, 359 cycles, 12.1 minutes (2.0 s a cycle; its cycles near
lock cost more than its first ones).

What follows from it:
- vcdl and div8 fitted alone save little: dcc (503 devices) and interp (260) are over half the
  deck, and the first fitted stage (a 2 ps switch) doubled the time points; the stage now in
  behave.py switches over +-0.11 vdd.
- The corrector does nothing in the loop once trimmed but shape ckd: the settling run takes
  the clock ckd gave ck0 in the reference run (width and phase) and keeps its references
  ladder. interp and obuf only feed the detector's duty decision, which the logic reads every
  64 strobes (4096 cycles) when tracking: out. dutydet stays for its window comparator.
- tapsamp costs about three quarters of the settling run's cycle and stays transistors: its
  reads make the logic's lock flag.
- The whole deck's set-up (43 s of subcircuit and parameter expansion at this load) is paid by
  every whole deck; the settling run's is 5 s.

## A block at a time (4cdbfb5)

`python3 benches/loop.py --cost VARIANT` runs a variant at 4 and 16 cycles and prints
cost_VARIANT_s_per_cycle from ngspice's analysis times (the 16-cycle run less the 4-cycle one).
Each variant ran as its own `signoff sim` of a one-bench copy of benches/lock.toml with that
command (tt, 800 MHz, 40 %, schematic, build/cost on 4cdbfb5), eleven side by side, so the
load was 4..11 on 8 cores and the figures compare within this set only (the whole deck alone,
at a load of 2..5, read 4.93):

| variant (from the whole deck) | s a cycle | against whole |
|---|---|---|
| whole | 3.56 | 1.00 |
| dcc fitted | 2.43 | 0.68 |
| interp and obuf out | 2.72 | 0.76 |
| tapsamp out | 2.89 | 0.81 |
| div8 fitted | 3.31 | 0.93 |
| dutydet out | 3.48 | 0.98 |
| vcdl fitted | not read | |
| vcdl and div8 fitted | not read | |
| settling run (vcdl, div8, dcc fitted; interp, obuf out) | 0.72 | 0.20 |
| settling run, dutydet out too | 0.60 | 0.17 |
| settling run, tapsamp out too | 0.27 | 0.07 |

So a cycle of the whole deck goes about a third to the corrector (1.1 s), a quarter to interp
and obuf (0.8), a fifth to tapsamp (0.7), and less than a tenth each to div8 and dutydet; in
the settling run tapsamp is 0.45 of its 0.72 s. The two variants with the fitted line beside the
other blocks' transistors did not end their 4-cycle runs in 11 minutes: their operating point
met a singular matrix at ck8 (cost() fits the line with a 2.5 ns bias pole on the band's four
curve points) and fell to the transient op; they were stopped. The line's own share is not
read here. By difference, if the savings add, the fitted line saves 3.56 - 1.13 - 0.84 - 0.25 -
0.72 = 0.62 s a cycle (0.17 of the whole deck); that is an inference, not a run.
