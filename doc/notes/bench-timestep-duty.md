# Benches: ckout's duty read at T/50 steps is 0.26 % wide at ss_hot

**What failed.** One trim deck of the dcc bench (ss_hot, sample 1, 800 MHz, schematic; run folder
build/work/me/t250) read ckout's duty at the trimmed code as 50.91 % with the transient's
largest step T/50 (25 ps) and 50.65 % with T/250. The SAR's trial means (ckout - ckoutb over four
cycles) moved by 6..12 mV (0.2..0.35 % of duty) between the two, enough to end on another code
(6 at T/50, 5 at T/250, 50.80 %).

**Cause.** ckout's edges into 250 fF take ~100 ps; at 25 ps steps the edges' curvature is sampled
by three or four points, and both the 50 % crossings (linear between points) and the trapezoid
means carry it.

**Fix.** The dcc bench runs its trials and its duty reading at T/250 (3.5 minutes a run against
~1.5). The loop bench, its calibration and the model's detector run still read duty at T/50:
their duty figures carry this bias, not measured there yet (signoff/pending, duty_timestep).
