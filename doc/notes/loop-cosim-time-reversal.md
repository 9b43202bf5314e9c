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

**Fix (benches/loop.py).** run_loop accepts the loop deck when ngspice exited 0, wrote the raw
file, and its only errors are the shim's time reversals, each within one largest time step
(T/50). It prints a note with their count and size. Any other error still fails the run. The
check belongs in khutap/deck.py; it is kept in the loop bench until that file takes it.
