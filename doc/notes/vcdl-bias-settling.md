# vcdl: the bias node settles in ~10 ns (a pole inside the loop)

What was found: after a vctrl step the line's delay kept moving for ~10..15 ns (line bench staircase,
tt). Measuring 11 ns after a step read up to 30 % off at low vctrl; 20 ns after was settled.

Cause: vbp carries the gates of 18 cell starve devices (W 16 L 0.35) and 9 cross-couple starve devices,
~1 pF, on the 1/gm of a bias diode that carries only 12..60 uA (5..15 kohm). vbn adds a second, similar
pole through the mirror. Time constant ~5..10 ns, i.e. 4..8 cycles at 800 MHz, next to the loop's own
1/a >= 6.7 cycles.

Fix so far: none in the circuit (decoupling caps removed; they only made it slower). For the loop: the
model must carry this pole (measure it as the delay's step response to a vctrl step, not from DC). If
the loop rings, raise the bias diode current (mirror 8:1 -> 4:1, +~0.1 mW) or split vbp per half line.
