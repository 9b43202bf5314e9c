# Loop: the trim calibration read the previous code

**Seen.** `make lock` at tt (before the line's and pfd's last changes): the calibration read
ckout duty at codes 0..255 in one transient, ten cycles a code, and picked pol 1, code 145
for 50.0 %. The loop then ran at that code and measured 59.24 % (duty_code37 61.37 %). The
readings lagged the codes: the corrector's follower supplies and ladder taps take longer than
ten cycles to follow a code step, so each window read partly the code before.

**Fix.** One transient a code, each from its own operating point (benches/loop.py,
held_duty: the trim pins follow deck parameters; alterparam and reset between codes), twelve
cycles a code, duty on the last four.

**Open.** Not yet seen on the loop: CI's run of this commit is the first loop run with it.
