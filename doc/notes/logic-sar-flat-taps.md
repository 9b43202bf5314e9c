# logic: the vanished-pulse rule cleared every bit of a narrow-pulse trim

**Failed.** `python3 tb/run_logic.py --case trim_400_25` (model plant, nominal parameters, 400 MHz,
25 % input): the SAR ended at pol 1, code 0, trim_fail 0, output duty 23.2 %. The case needs
trim_fail = 1 at full scale.

**Cause.** The first rule took any flat tap pattern (all 0 or all 1) after a trial code as an
overshoot. At 400 MHz the kept band 3 is 1700 ps long at vstart, 0.68 T, while the low phase of a
25 % clock is 0.75 T: the whole line sits in the low phase and the taps read all 0 with the clock
running and the trial not past 50 %. Every trial read as an overshoot.

**Fix.** A trial counts as an overshoot on the taps only when they are flat at the level the trim
pushes toward: all 1 for pol 1 (the high phase now outlasts the line, duty > Td/T, or the low
phase was lost), all 0 for pol 0. Flat at the other level means the narrow phase is still narrow.
Same run after the fix: trim_fail 1, code 0x1ff. The vanished-pulse cases (trim_vanished_pulse and
the _blind one, where ddec keeps reading the starting side) still clear the dead trial code.
