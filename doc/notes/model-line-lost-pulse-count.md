# model bench: band 0 read as losing pulses at ff_cold, 800 MHz

**What failed.** `.ci/run` on a clean clone of e4ac4e0 failed lock_cycles at ff_cold, 800 MHz.
The model bench's line deck read band 0 at 0.6 V as losing pulses (td inf). The model's band search
then kept band 3, where the line cannot reach T, and vctrl stopped at vstart (1.323 V).

**Cause.** The bench's check counted ck8's rises against ck0's in the last three cycles of each
run. A lost pulse gives ck8 fewer. At 0.6 V band 0 delays ck0's edge by about 1.0 ns, so ck8 rises
1.24 ns into each cycle. Its last rise then lands 4 ps past the run's end (ck8 at 0.82 V there):
two rises against three, with no pulse lost. Before 8681fe1 the same point read as passing
(lock_cycles 2288 at ff_cold, 800 MHz, in CI 221cb8b). XC0's cut changes band 0 only through its off
switch; the old line's ck8 edge there was not read again.

**Fix.** `model_blocks.skips_a_cycle` replaces the count. A tap loses pulses when it goes 1.5 T
or more without a rise anywhere in the window, the window's two ends included. On the CI run's
thirteen line points at ff_cold, 800 MHz, the old count and the new check agree, except at band 0,
0.6 V. That point now reads 1017 ps.

Band 3 at 0.6 V is still lost, as before: ck8 rises at 5.621 and 6.593 ns, then not again
before 8.75 ns.

**Run.** `signoff sim signoff/khutap.toml model --corner ff_cold --at fin_mhz=800` on 5e99d89:
band 0 at 0.6 V reads 1017 ps. band_kept is 2, vctrl at lock 1.213 V, lock_cycles 2288 and
loop_bandwidth 0.0357. CI 221cb8b read 2288 and 0.0365.
