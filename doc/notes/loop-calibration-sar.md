# loop: the calibration reads the SAR's own trials

**What was slow.** CI 126550e on this machine: the loop bench took 86 minutes at ff_cold, the
calibration 27.9 of them. It read ten fixed codes (0, 16, 32, 64 ... 224, 255) of the held whole
deck, each from its own operating point, and ran the SAR on the curve they gave. A point costs
~160 s at ff_cold beside five other runs: the deck's load and expansion, source stepping that
fails, the transient operating point (~70 s together), and 12 cycles of transient (~80 s).

**Change (benches/loop.py, calibrate).** The SAR's trials are read as the logic makes them, one
held deck each, same deck, same operating point, same 12 cycles as before. A trial is read where
no two codes already read within 16 of each other (both with a pulse) bracket it; inside such a
bracket it is interpolated, as the grid was over 32. So the first trials of the top bits are read
and the last three or four bits interpolated: four or five decks, not ten. Codes 64, 96, 128 of
the old grid are among the trials, so the bench prints the old grid's code from the same reads
where it has them.

| run (`signoff sim signoff/khutap.toml loop --corner ff_cold`, 800 MHz, 40 %, extracted line) | codes read | trim | calibration, minutes |
|---|---|---|---|
| CI 126550e (ten fixed codes) | 1 + 10 | not kept | 27.9 |
| 637e5d3, build/sim-loop-ff, beside five other runs | 1 + 4 (128, 64, 96, 80) | pol 1, 68 (old grid on the same reads: 67) | 12.25 |

The reads at ff_cold: code 0 of pol 0 47.68 %, the detector's trip 49.59 %; pol 1: 64 49.33,
80 50.28, 96 51.45, 128 54.03 %. The one code apart is the grid's 32-code interpolation: the
curve bows (0.059 %/code over 64..80, 0.073 over 80..96).

**Tried and not kept.**
- A single-point deck run as loaded, without its `alterparam` and `reset`: pol 1 code 64 read
  49.244 % against 49.347 % with them (same deck, ff_cold). The reset changes the operating
  point's path; every held point keeps it.
- `.options srcsteps=0` (straight to the transient op): the transient op then failed at ff_cold
  (timestep too small at vc_t7). The failed source stepping is what the transient op starts from.
- Reading the duty on cycles 6..9 of 9, not 9..12 of 12: 49.267 against 49.347 % (the cycles'
  own duty wanders +-0.1 %); kept at 12.

**The whole bench at ff_cold with it** (build/sim-loop-ff on 637e5d3 to its model step, then
the reference run with 30d3c31's retry, fit, settling run and phase code 37 by build/exp/resume.py
on the same folder; load 4..8 on 8 cores), against CI 126550e here:

| part, minutes | line | cal | model | ref | fit | settle (cycles) | phase37 | sum |
|---|---|---|---|---|---|---|---|---|
| CI 126550e | 12.4 | 27.9 | 14.2 | 7.0 | 1.0 | 21.1 (370) | 2.4 | 86.0 |
| this run | 9.78 | 12.25 | 14.79 | 5.77 | 0.83 | 15.41 (370) | 1.92 | 60.75 |

| figure | CI 126550e | this run |
|---|---|---|
| locked, logic_locked | 1, 1 | 1, 1 |
| spe_ps | 2.975 | 3.01 |
| vctrl_v | 1.196 | 1.1965 |
| duty_pct (ref) | 49.78 | 49.82 |
| duty_code37_pct | 47.93 | 48.18 |
| model_err_pct | 14.1 | 14.1 |
| power_mw | not kept | 9.952 |
| ref count, pattern wrong, correction | (met) | 1, 0 of 63, 1 (-24.2 -> -21.0 ps) |
| trim | not kept | pol 1, 68 |

The line, ref and settling minutes moved with the machine's load, not the bench. 35 minutes is not
met: the settling run and the model's block runs are over half of what is left.
