# loop: the logic's shim reports time reversals, and the bench read them as a failure

**What failed.** tests/test_loop_bench.py on the behavioural stand-ins, after the line points
went from 12 to 7 cycles: the loop deck ran to the end and wrote loop.raw, but its log held
seven lines `Error: time reversal (1.83921e-07->1.839123039e-07) in Icarus Shim VPI!`, so
khutap/deck.py's run() raised and no figure came. The preset had moved by 1.2 mV (0.88849
against 0.88967 V); the same deck at HEAD has none.

**Cause.** ngspice rejected a time step after d_cosim had already advanced Icarus past it, and
took back 2..9 ps. The shim cannot roll the logic back and says so. The logic's inputs are held
for a clk_ctl cycle around its edges, and its outputs drive pins through 1 kohm and 100 ps
edges, so a few ps do not change what it does.

**Fix (khutap/deck.py).** run() takes the largest reversal let pass (shim_step; the loop deck
gives T/50, its largest step): the run passes when ngspice exited 0, wrote the raw file, got to
its end, and its only errors are the shim's time reversals within that step. It prints a note
with their count and size. Any other error still fails the run (tests/test_deck.py).
