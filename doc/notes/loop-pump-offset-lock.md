# Loop: the new line locked 24 ps off, outside the lock flag's window

**Seen.** `make lock` at tt with the reworked line (lock near vctrl 0.95 V) and the old pfd:
the error settled at -24 ps (spe 24.08 ps), some cycles past 25 ps, so error_held = 0, and
past the sampler's 17..22 ps window, so the logic never flagged lock. n_tr was 104 cycles.

**Cause.** The pump's charge at zero phase error: each switch pair made before break on one
edge and broke before make on the other, and both errors added up-charge (16..24 ps at the
three corners on the pfdcp bench).

**Fix.** The pfd's up and down flops each drive their pair through equal final inverters sized
so the pair crosses alike (doc/notes/pfd-output-crossing.md): offset 5.4 / 9.7 / 7.6 ps at
tt / ss_hot / ff_cold, and a loop run at tt printed spe 10.42 ps, locked 1 (run
build/work/pfdcp/loop_tt, stopped in its model stage).
