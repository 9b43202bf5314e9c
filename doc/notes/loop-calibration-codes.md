# loop: a shorter calibration lost the reference run's operating point at ff_cold

**What was tried.** The loop bench's calibration reads the output duty at ten trim codes, one
transient of the held deck each. On the extracted line that took 19.4 minutes at ff_cold
(`signoff sim signoff/khutap.toml loop --corner ff_cold` on 159d279, beside seven other runs).
The attempt read four codes (0, 85, 170, 255), then three more inside the step where the duty
crosses the trip: seven transients, not ten.

**What failed.** Same command on a175489's tree with the change:
- tt: codes 0..85 read 54.50 .. 44.97 %, trimmed at 42; ss_hot at 91; calibration 6.3 minutes each.
- ff_cold: trimmed at 68 (pol 1), calibration 16.1 minutes.
- ff_cold then failed in the reference run: "Transient op failed, timestep too small". The
  whole deck found no operating point with the trim pins held at code 68.
- The ten-code calibration kept another code there, and the same reference deck ran.

**Cause.** Not found. The reference run takes the held decks' op options (source stepping
first at ff_cold). Whether it converges depends on the trim code held on the corrector's pins.

**Kept.** The ten codes (benches/loop.py as on 159d279). The time is still open: bench_minutes
and model_block_minutes in signoff/pending. So is the reference run's operating point at
ff_cold, for codes other than the one the loop keeps.

**Met again, mended (loop-calibration-sar.md).** The calibration that reads the SAR's own trials
kept pol 1 code 68 at ff_cold (the fixed grid's code from the same reads: 67), and the reference
deck's operating point failed there as above (`signoff sim signoff/khutap.toml loop --corner
ff_cold --out build/sim-loop-ff` on 637e5d3: source stepping failed, then ngspice's own transient
op, 40 s). The reference run now tries again with the held decks' transient op (deck.OPTRAN:
1 ns steps for 1 us) where ngspice's own fails at its operating point; it found one at code 68
(the same run continued from its reference run by build/exp/resume.py on the same folder). A
deck whose own op converges runs as before.
