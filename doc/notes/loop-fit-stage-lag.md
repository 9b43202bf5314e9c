# loop: the fitted line read 6 % short, then 4 % long

**What failed.** The first behavioural line (khutap/behave.py, `python3 -m pytest -q
tests/test_behave.py`, the line alone into 20 fF a tap at 1.8 V) gave 1224 ps where its table
said 1300 (vctrl 0.75 V) and 958 for 1000 (1.25 V), at T/50 steps.

**Cause.** Each stage's ramp started on the previous stage's output as soon as it left its
rail (the slew term tanh(20 (x - n)) is at full current 0.1 V in), ~9 ps before that output's
middle: 8 stages, ~70 ps early. Made symmetric (the ramp's current follows a switch centred on
the previous node's vdd/2), the stage then read 4.2 % long at any delay: the switch, +-0.11 vdd
wide, overlaps the falling pull on the node it starts to charge.

**Fix.** The switch's width is a fixed share of vdd (18 / vdd per volt) and the stage current
carries the measured stretch (SWITCH_LAG = 1.0424). At T/500 the line reads its table to 0.1
ps at 0.5, 0.75 and 1.25 V, at 1.8 and 1.71 V. At the loop's T/50 it reads 2.2..6.9 ps long
(longer at shorter delays, the same at any input phase): the bench checks the fit in the
settling run's own top at T/50 and corrects the table once by the errors it reads there.
