# interp: output duty moves 3..4 % over the codes (open)

What failed. `signoff sim signoff/khutap.toml interp --corner tt --at fin_mhz=800 --at duty_in=40`
on the rebuilt line (band 1, 0.999 V): duty_spread_pct 3.86 against 0.5, with the line's taps
within 40.2..41.8 %. Two parts, both the interpolator's:
- inside each tap interval the duty falls 0.8..1.2 % from n = 0 to n = 7 (also with ideal taps):
  the blend's curve for falling edges has less gain than the one for rising edges;
- the duty at n = 0 follows the tap's duty about 1.9x: the slow replica path passes a tap's duty
  error on, amplified.

Measurement fault found on the way: with three cycles a code the high pulse measured at 400 MHz
could end after the next code change had reached out (code 15 read 35.3 % against ~40 %); and at
ss_hot the first two cycles after a tree switch still moved (code 48 read 0.37 LSB late at 2 T,
dnl 0.55 against 0.36 at 3 T). The bench now holds each code five cycles and reads the fourth.

Not fixed. A wider or narrower blend P moved the in-interval drop by 0.1..0.8 % the wrong way
(design deck, ideal taps); next: separate weights for the pull-up and pull-down halves of the
ninth unit, and a faster path ahead of the replica so a tap's duty is not amplified.
