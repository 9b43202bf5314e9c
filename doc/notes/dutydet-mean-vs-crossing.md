# dutydet: the trim lands 0.4..0.6 % above 50 % at ss_hot (open)

**What fails.** The dcc trim bench (`signoff sim signoff/khutap.toml dcc --corner ss_hot`,
schematic, eight mismatch samples) ends each SAR with ckout - ckoutb within a few mV of the
comparator's offset, yet ckout's duty read at its 50 % crossings is 0.4..0.6 % higher than
that mean says (0.0..0.1 % at tt), at T/50 steps; 0.66 % on sample 1 at T/250
(bench-timestep-duty.md). The model's detector run (rx, obuf, dutydet at ss_hot, 800
MHz) puts the trip at 50.38 %.

**Cause.** The detector compares the means of out and outb. outb is a quarter-scale copy of the
last stage, driven from n1, one stage ahead of out's driver: its edges are not out's mirror
image, so mean(outb) is not vdd less mean(out) at equal crossing duties, and the SAR trims
the means. The split between edge shape and outb's path was not measured.

**Not fixed yet.** The loop's calibration now runs the SAR against the detector's trip from that
run, as the architecture asks, so the loop's duty carries it (50.59 % at ss_hot, loop bench);
duty at phase code 37 then reads 52.16 % there (signoff/pending). A matched outb path in obuf
(same stage count and ratios from one node) is the fix to try.
