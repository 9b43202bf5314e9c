# duty_trimmed: attempts

| attempt | change | run | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | the specification's corrector, calibration on the corner's transistors | CI's signoff run of 773d1af, loop bench | 50.20 | 56.7 (pol 1 / pol 0 gap at code 0, 15 % at ckout) | 49.86 |
| 2 | pol inversions as NAND copies of the AND (dcc-pol-gap.md); held decks by a 20 ns pseudo-transient | CI's signoff run of 6458dc5, loop bench | 50.05 | 50.32 | 46.30 (the calibration misread the corrector: loop-calibration-op-hang.md) |
| 3 | held decks by a 1 us pseudo-transient | ff_cold: `signoff sim signoff/khutap.toml loop --corner ff_cold` | not rerun | not rerun | calibration: pol 1 code 84 on a monotonic curve (45.97 % at code 0, 50.60 % at 96); loop: 50.58 % (locked, SPE 8.20 ps) |
| 4 | the calibration's SAR against the detector's trip (rx, obuf, dutydet at the corner: 49.93 / 50.38 / 49.59 %); half A's restorer P 0.8, an overlap between the pols at code 0 (dcc-code0-mismatch.md) | `signoff sim signoff/khutap.toml loop --corner C` (build/work/me/loop2_C) | 49.69 | 50.64 | 49.57 |

All from the schematic, 800 MHz, 40 % input. The interpolator turns the corrector's steps about
3x at ss_hot (duty-path-ss-hot.md), so the SAR's code steps are 0.28 % of ckout there.

duty_trimmed_mismatch (dcc bench: the SAR against the detector on each sample's transistors,
one ngspice run a sample, trials and reading at T/250; `signoff sim signoff/khutap.toml dcc
--corner C`, build/work/me/trim_C): tt 49.98..50.10 %, ss_hot 50.45..50.88 % over the eight
samples. Before the overlap, at T/50, ss_hot read 50.33..52.76 %: one sample fell into the dead
zone between the pols (build/work/dcc6).
