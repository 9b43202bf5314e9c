# interp: DNL 0.70..0.79 LSB at ff_cold, 400 MHz (late boundary code)

What failed. `signoff sim signoff/khutap.toml interp --corner ff_cold --at fin_mhz=400 --at duty_in=40`
(line of blocks/vcdl.spice md5 c796331c, band 3 at 0.587 V, Td 2525.5 ps): dnl_lsb 0.79, monotonic 1;
CI's signoff run of 773d1af (band 3 at 0.546 V): 0.70. The step 8k+7 -> 8k+8 is 0.24..0.58 LSB
in every tap interval, the others 0.6..1.8 LSB.

Cause. The late edge outweighs the early one (interp-late-edge.md) by an amount that depends on
the corner more than on the band. Design deck (build/work/interp/dd2, each case's taps replayed
from CI's run, codes 16..24, steps scaled to the interval): the last step of the interval with
extra A-only weight on the blend, in units of one blend unit:

| case | band | +0 | +0.3 | +0.5 | +0.6 | +1 |
|---|---|---|---|---|---|---|
| ff_cold 400 | 3 | 0.49 | | 0.81 | 0.98 | 1.06 |
| tt 400 | 3 | 0.86 | | 1.20 | 1.38 | 1.45 |
| ff_cold 800 | 2 | 0.65 | 0.83 | 1.01 | | 1.29 |
| ss_hot 400 | 2 | 1.03 | 1.24 | 1.39 | | |
| tt 800 | 1 | 0.87 | 1.05 | | | |
| ss_hot 800 | 0 | 1.16 | | 0.78 (-0.5) | | |

Extra out band capacitance (1.5x, 2x) left the shape as it was (last step 0.49 -> 0.52).

Fix. interp_trim, an A-only blend unit of 0.42 um devices (about 0.3 of a unit on out's rise, its
b side held off so ea and eb keep equal loads), twice: on bt0 (bands 1..3) and on bt2 (band 3).
Band 0 keeps the nine units. Bench runs, `signoff sim signoff/khutap.toml interp --corner C --at
fin_mhz=F` (schematic, build/work/interp/): dnl_lsb and duty_spread_pct, monotonic in every run.
A: the select fix (interp-select-kick.md) and these trims; B: A with the blend enables at L = 0.35
and 2/0.84 um tap inverters (interp-duty-spread.md), the block as handed in.

| case | band | CI 773d1af | A dnl | A spread | B dnl | B spread |
|---|---|---|---|---|---|---|
| ss_hot 800 | 0 | 0.70 | 0.32 | 6.68 | 0.18 | 3.85 |
| ff_cold 400 | 3 | 0.70 | 0.32 | 4.28 | 0.36 | 4.39 |
| ss_hot 400 | 2 | 0.17 | 0.38 | 2.44 | 0.29 | 2.03 |
| tt 800 | 1 | 0.27 | 0.16 | 4.34 | 0.19 | 3.47 |
| ff_cold 800 | 2 | 0.47 | 0.34 | 3.61 | 0.36 | 3.20 |
| tt 400 | 3 | 0.33 | 0.27 | 2.91 | 0.32 | 2.54 |

Left. A trim by band cannot follow the corner: each band is set between its corners, about 0.2 LSB
off at both ends. A blend starved from the line's bias would track the corner itself.
