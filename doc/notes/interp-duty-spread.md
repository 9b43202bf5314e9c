# interp: output duty moves 2..7 % over the codes (open)

What failed. `signoff sim signoff/khutap.toml interp --corner tt --at fin_mhz=800 --at duty_in=40`
on the rebuilt line (band 1, 0.999 V): duty_spread_pct 3.86 against 0.5, with the line's taps
within 40.2..41.8 %. CI's signoff run of 773d1af: 3.5 / 6.1 / 3.4 % (tt, ss_hot 800 MHz, ff_cold
400 MHz). Two parts, both the interpolator's:
- inside each tap interval the duty falls 0.8..2 % from n = 0 to n = 7 (also with ideal taps):
  the blend's curve for falling edges has less gain than the one for rising edges;
- from tap to tap the duty follows the taps' own duty about 3x. At ss_hot, 800 MHz the taps rise
  from 48.7 to 50.8 % along the line and ckout from 64 to 71 %.

Cause of the second part. The path did not settle within a half period at ss_hot: ckint never
fell below 0.1..0.24 V (band 0, enables at L = 0.5), and the picked tree path, on a 1/0.42 um
tap inverter, stopped at 1.55 V high. Each edge then depends on the pulse before it. The same gain
made the path through tap 7 40 ps shorter than through tap 0, and the wrap interval (tap 7 to
the next tap 0) read 9.1 LSB (interp-select-kick.md).

Attempts (design deck build/work/interp/dd2, ss_hot 800 MHz taps replayed, codes 0, 8 .. 56):

| change | wrap interval, ps (135 ideal) | ckout duty over taps 0..7, % |
|---|---|---|
| as found, with the select fix | 183 | 64.0..71.1 |
| blend N enables L 0.35 | 166 | 57.2..62.7 |
| all blend enables L 0.35 | 162 | 60.1..64.9 |
| tap inverters 2/0.84 um | 169 | 66.2..71.4 |
| enables L 0.35 and tap inverters 2/0.84 | (deck 64 codes) dnl 0.15, spread 4.4 | |

Fix (partial). Blend enables at L = 0.35 and tap inverters at 2/0.84 um (~2 fF more on each tap).
`signoff sim signoff/khutap.toml interp --corner ss_hot --at fin_mhz=800`: duty_spread_pct
6.68 -> 3.85, dnl_lsb 0.32 -> 0.18; 2.0..4.4 % over the six cases (table in interp-ff-cold-400.md).
Cost: interp 1.00 mW at tt, 800 MHz (0.98 before); `signoff sim signoff/khutap.toml line --corner
tt`: spacing_err_ps 3.03 (3.35 in CI's run), with mismatch 3.9..8.78 (CI 3.56..8.20; the stretch
row's 8 was already missed), drift_pct 1.33 (1.29).

Left. The in-interval fall, and a gain of about 2 from the taps' duty: next, separate weights for
the pull-up and pull-down halves of the ninth unit, and a blend starved from the line's bias so
out settles at every corner.

Measurement fault found on the way: with three cycles a code the high pulse measured at 400 MHz
could end after the next code change had reached out (code 15 read 35.3 % against ~40 %); and at
ss_hot the first two cycles after a tree switch still moved (code 48 read 0.37 LSB late at 2 T,
dnl 0.55 against 0.36 at 3 T). The bench now holds each code five cycles and reads the fourth.
