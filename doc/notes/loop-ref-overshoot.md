# loop: the reference run's correction overshoots at ff_cold

**What failed.** `signoff sim signoff/khutap.toml loop --corner ff_cold` on 5eb94e0: the ten
reference cycles of the whole transistor deck, started with the line 20 ps short of T (the first
error read -10.3 ps), count right (worst 32.4 ps between ck8 edge k and ck0 edge k+1) and read
the sampler's 77 reads right, and vctrl moves the right way (-21.6 mV, lengthening the line), but
the error ends at +31.7 ps: 3.1x the start error, so the correction check (the last three errors
smaller than the first) fails and loop.locked reads 0. At tt the same run goes -13.5 -> +13.3 ps
(ratio 0.98) and at ss_hot -11.4 -> +6.9 ps (0.60): every corner crosses zero within ten cycles,
which a first-order loop with a <= 0.15 does not do.

**Cause (not yet shown).** The run starts the pfd with start raised two clk_ctl cycles after
reset, with vctrl set by .ic and the pump's capacitor and the pfd's state from the operating
point; the first comparisons after start pump far more charge than the error asks. Whether
that is the pfd's first-edge rule meeting a line that is already near T, or the pump's
lagging term (doc/notes/cp-dump-memory.md) from a cold start, is the next run to make.

**Status.** Open: lock_corners is on signoff/pending at ff_cold. The check is kept as it is.
