# dcc bench: the trim deck's operating point hung at ff_cold

**What failed.** `.ci/run` on a clean clone of 545a9f5, twice: the dcc bench's trim deck at
ff_cold, sample 5, stopped in an operating point for 40 minutes, signoff's limit. The row
duty_trimmed_mismatch gave no value and the spec stage failed. The deck holds the line's input
stage, so 545a9f5's larger tap and dummy (tap-spacing-draws.md) are in it.

**Cause.** In one SAR trial's op, source stepping failed (`.options gminsteps=0` skips gmin
stepping, dcc-trim-op.md). ngspice then falls back to a transient op, by default 100 ns steps
for 10 us, and that stalled. It stalls only with signoff's .spiceinit (ngbehavior=hsa,
numdgt=10). Without it, the same deck from the run folder passed each op, four runs of four.

**Fix (benches/dcc.py).** `optran 1 0 1 1n 1u 0` in the trim deck: iteration and source stepping
as before, and a 1 ns, 1 us transient op where they fail, as deck.OPTRAN's step in the loop's
held decks (loop-calibration-op-hang.md). With signoff's .spiceinit and the sample's own deck,
the stalled trial's transient op finished in seconds; without the optran line the deck hung again
at the same op.
