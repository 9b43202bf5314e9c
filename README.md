# khutap

khutap is an eight-phase delay-locked clock generator on SKY130 for the PHY of a wide
stacked-memory interface. It locks to a 400-800 MHz forwarded clock, corrects the clock's duty
cycle ahead of the delay line with a pulse slimmer, and hands the PHY one output clock whose
phase the PHY's training picks from 64 codes a cycle. It holds tap spacing, duty cycle and
jitter; the absolute edge is the training's business. Supply 1.8 V +-5 %, -40 to 105 C.

The specification's limits are in `signoff/khutap.limits.toml` (a locked copy; never edited
here). What is not yet met or built is listed, with its reason, in `signoff/pending`.

## Block diagram

```
          pol, t7..t0                      band bt2..bt0      phase s5..s0
              |                                  |                 |
 ckin -> rx -> dcc -> vcdl: input stage -ck0-> 8 stages -ck1..ck7-> interp -> obuf -> ckout (250 fF)
          |   |  ^           |ck0          |ck8   |ck1..ck8                   | out, outb/4
          |   |  |           +-> pfd <-----+      v                           v
          |   |  |                |  up, dn   tapsamp -q1..q8, qe, ql->+  dutydet -> ddec, vdec
          |   |  |                v                                    |     ^ vctrl, vlo, vstart
          |   |  |    vlo, vtest,cp -vctrl-> vcdl, interp, dutydet     |     |
          |   |  +---- vstart (dcc ladder) -> cp preset, dutydet ------+-----+
          +--> div8 -> clk_ctl -> logic (rtl/): sequencer, band search, SAR trim,
                                   lock and loss of lock, false-lock guard, registers
```

Blocks are SPICE subcircuits in `blocks/`, most built from xschem leaf cells in `xschem/`;
`blocks/khutap.spice` is the level above them (`khutap_analog`). The logic is SystemVerilog in
`rtl/` (package first), all on clk_ctl (rx / 8, so it runs whatever the trim or vctrl does).

## Pins and registers

| pin | dir | what |
|---|---|---|
| ckin | in | forwarded clock, 400..800 MHz |
| ckout | out | output clock into the 250 fF spine, phase set by the phase register |
| rst_n | in | asynchronous reset, released synchronously to clk_ctl |
| addr[3:0], wdata[7:0], wen, rdata[7:0] | bus | register bus in the clk_ctl domain |

| addr | register | fields |
|---|---|---|
| 0 | control | enable, hold, override band, override trim, override phase |
| 1 | band | band code (read: the kept band) |
| 2, 3 | trim | t7..t0; pol |
| 4 | phase | s5..s0 |
| 5 | status | state, locked, trim_fail, no_band |
| 6 | false-lock count | saturating count of rejected patterns |

## Results

Every figure below is from the transistor schematic (kit devices with junction areas,
estimated wire loads), except the model's rows (lock_cycles, loop_bandwidth), which are the
phase-domain model with parameters from block runs at the same corner, and the logic's rows
(RTL in Icarus around the model). Nothing is extracted yet. The table comes from one run:
`signoff run signoff/khutap.toml -j 8`, as `.ci/run` calls it, on a clean clone of commit
6458dc5, written by `python3 doc/results.py build/signoff/khutap/spec signoff/khutap.toml` from
that run: each row's worst figure over its rates, duties and mismatch samples at each corner;
"-" where the row is not held at that corner; "not run" where a run gave no value, its bench is
not in CI or not built. Rows are the specification's locked rows, then the project's rows for
the review's cases (doc/design_review.rst).

| row (limit) | tt | ss_hot | ff_cold |
|---|---|---|---|
| duty_trimmed (>= 48 <= 52 %) | 50.05 | 50.32 | 46.3 (missed) |
| duty_trimmed_mismatch (>= 48 <= 52 %) | not run | not run | not run |
| duty_trimmed_stretch (>= 49 <= 51 %), stretch | 50.05 | 50.32 | 46.3 (missed) |
| duty_trimmed_mismatch_stretch (>= 49 <= 51 %), stretch | not run | not run | not run |
| tap_spacing (<= 12 ps) | 8.78 | 8.19 | 5.97 |
| tap_spacing_stretch (<= 8 ps), stretch | 8.78 (missed) | 8.19 (missed) | 5.97 |
| line_min_delay (<= 1190 ps) | 844 | 1089.1 | 666.5 |
| line_max_delay (>= 2625 ps) | 4235.5 | 5423.2 | 3076.8 |
| band_overlap (>= 10 %) | 63.1 | 52.5 | 67.4 |
| interp_dnl (<= 0.5 LSB) | 0.318 | 0.2876 | 0.3627 |
| interp_monotonic (>= 1) | 1 | 1 | 1 |
| lock_typical (>= 1) | 1 | - | - |
| lock_corners (>= 1) | 1 | 1 | 1 |
| static_phase_error (<= 25 ps) | 6.97 | 6.08 | 8.42 |
| vctrl_locked (>= 0.35 <= 1.35 V) | 0.8345 | 0.7576 | 0.8258 |
| power (<= 8 mW) | 6.5958 | - | - |
| model_agreement (<= 20 %) | 9.9 | 19.4 | 5.8 |
| lock_cycles (<= 8000 cycles) | not run | not run | not run |
| loop_bandwidth (<= 0.05) | not run | not run | not run |
| jitter (<= 3.5 ps) | - | not run | - |
| logic_bench (<= 0) | 0 | - | - |
| logic_reset (<= 0) | 0 | - | - |
| logic_trim_fail (>= 1) | 1 | - | - |
| logic_false_lock (>= 1) | 1 | - | - |
| flow_setup_slack (>= 0 ns) | not run | - | - |
| flow_hold_slack (>= 0 ns) | not run | - | - |
| flow_violations (<= 0) | not run | - | - |
| tapsamp_pattern_40 (>= 1) | 1 | 1 | 1 |
| tapsamp_pattern_50 (>= 1) | 1 | 1 | 1 |
| tapsamp_pattern_60 (>= 1) | 1 | 1 | 1 |
| lock_window_early (>= 15 <= 25 ps) | 18.63 | 21.94 | 16.89 |
| lock_window_late (>= 15 <= 25 ps) | 21.93 | 24.61 | 17.64 |
| window_kick (<= 2 mV) | 0.1674 | 0.11 | 0.2528 |
| detector_offset (<= 0.5 %) | 0.00390625 | 0.0429688 | 0.0195313 |
| detector_ripple (<= 0.2 %) | 0.222804 (missed) | 0.135978 | 0.377381 (missed) |
| pump_offset (<= 8 ps) | 5.35118 | 9.74167 (missed) | 7.58619 |
| pump_match (<= 2 %) | 0.517445 | 3.72946 (missed) | 0.27951 |
| pfd_reset_pulse (<= 250 ps) | 181.506 | 230.205 | 141.329 |
| line_pass_400 (<= 0.35 V) | 0.35 | 0.35 | 0.35 |
| line_pass_800_b2 (<= 0.35 V) | 0.35 | 0.35 | 0.35 |
| line_pass_800_b3 (<= 0.35 V) | 1.25 (missed) | 1.25 (missed) | 0.35 |
| line_drift (<= 1 %) | 1.33 (missed) | 1.95 (missed) | 0.73 |
| interp_duty_spread (<= 0.5 %) | 3.4692 (missed) | 3.8492 (missed) | 4.3882 (missed) |
| loop_duty_code37 (>= 48 <= 52 %) | 50.04 | 51.86 | 48.88 |
| loop_lock_flag (>= 1) | 1 | 1 | 1 |

That run ended SIGNOFF FAIL on three items missing from signoff/pending: duty_trimmed at
ff_cold (46.3 %) and lock_cycles and loop_bandwidth, whose model bench at ff_cold (400 and
800 MHz) met its 30-minute limit in ngspice's operating point. Both came from one cause: after
a reset, the held decks' operating point stalls at the corrector's pol 1 codes at ff_cold, and
the first fix (a 20 ns pseudo-transient) left the corrector's followers unsettled, so the
calibration misread ff_cold (doc/notes/loop-calibration-op-hang.md). The next commit takes a
1 us pseudo-transient. Its runs, schematic, each `signoff sim signoff/khutap.toml BENCH
--corner C` on the working tree of that commit: the ff_cold calibration read a monotonic curve (pol 1: 45.97 % at code 0, 48.98 % at 64, 50.60 % at
96) and kept pol 1 code 84 (loop bench; the closed loop of that run: locked 1, SPE 8.20 ps, duty 50.58 %, model_err 3.0 %, 34.3 minutes); the model
bench at ff_cold read lock_cycles 2208 / 2320 and bw_ratio 0.0320 / 0.0372 at 400 / 800 MHz
(model bench). The model rows at the other four
runs of 6458dc5: lock_cycles 2248 / 2256 at tt (400 / 800 MHz), 2240 / 2112 at ss_hot;
bw_ratio 0.0378 / 0.0334 at tt, 0.0393 / 0.0198 at ss_hot. ss_hot at 800 MHz read the same
(2112, 0.0198) with the 1 us pseudo-transient. The rest of the faults stage of 6458dc5 was
stopped unrun, to free the cores for these runs.

The loop bench (benches/loop.py): 800 MHz, 40 % input from 50 ohm with 80 ps edges, ckout into
250 fF. It measures the line at its corner, presets band and vctrl 0.1 T short, calibrates the
trim on the corner's transistors (ckout duty against code, the detector's trip from rx, obuf
and dutydet, the logic's SAR on that curve against that trip) while
the model's block runs go beside it, then runs the whole transistor deck with the logic's RTL
in d_cosim, strapped to start in acquisition from those codes, for a count of cycles taken from
the model (its settling, or its entry into the fine window plus the logic's flag, whichever is
later); locked needs the error within 25 ps and still over the last 64 cycles and the logic's
locked flag up. Minutes a corner in the run of 6458dc5 (line, calibration with the model's
runs beside it, loop and its cycles, all): tt 1.8 + 4.0 + 27.0 (407) = 33.1, ss_hot 1.6 + 4.0 +
24.9 (440) = 30.9, ff_cold 4.1 + 6.5 + 26.6 (319) = 38.0. That is over the specification's 30
minutes a corner; its two-run form is not built yet (signoff/pending, loop_two_run).

CI wall time: the run of 6458dc5 took 3068 s for signoff's rows (pytest 108 passed in under
2 minutes before it); its faults stage was stopped, so no whole wall time is recorded for it.
The run before, of 773d1af, took 72 minutes start to end on 8 cores, of which pytest 3,
signoff's rows 53 and its faults 15.

Power at tt by block (run of 6458dc5), mW: vcdl 2.19, obuf 1.23, dcc 1.04, interp 1.00,
tapsamp 0.43, pfd 0.34, cp 0.26, rx 0.07, div8 0.04, dutydet 0.003; 6.60 in all.

![lock transient at tt](doc/plots/lock_tt.png)

The drawn line (layout/vcdl.tcl, `make layout`; picture by `make plots`): 255.9 x 19.2 um
outline, 4922 um2 and 834 fF of wiring in Magic's capacitance-only extraction, zero DRC errors
in the kit's KLayout deck and Magic's full rules (`signoff run signoff/vcdl.toml` on the commit
that added it). Its LVS waits on the schematic's estimated wire loads, and no figure above is
from the extracted line yet (signoff/pending).

![vcdl layout](doc/plots/layout_vcdl.png)

The lock plot is from the run of 773d1af (`make plots`), before this change. The corrector's
trim bench (dcc: the SAR against the detector, one mismatch draw a run) is in CI with its eight
samples at each corner; its s curve, largest step, pol gap and pol-flip runt (`make dcc-bench`)
are outside CI.

## Commands

Two commands do all set-up on a fresh machine of this kind:

- `make lock`: the main job. The closed transistor loop with the logic's RTL in ngspice
  (d_cosim, Icarus) at one corner, rate and input duty, through `signoff sim signoff/khutap.toml
  loop`. Pick them with `make lock CORNER=ss_hot FIN_MHZ=800 DUTY_IN=40` (corners tt, ss_hot,
  ff_cold; the defaults are tt, 800, 40). It prints the bench's lines as they come (band search,
  calibration, loop, model) and ends with one line: corner, rate, duty: locked, SPE, vctrl,
  duty, power, minutes. It takes about 30 minutes at tt and ss_hot and 40 at ff_cold. Results
  land in `build/lock/CORNER_FIN_DUTY/` (the run's decks, logs and command.log) and the lock
  transient in `build/plots/lock_CORNER_FIN_DUTY.png`; `make plots` copies the tt plot into
  `doc/plots/`. It exits non-zero when a row is missed, after printing its line.
- `make test`: builds everything from source, checks the RTL (Icarus, Yosys with read_slang,
  no latch), runs the d_cosim smoke deck and the pytest tests, draws the line (`make layout`),
  runs `signoff run` on every configuration in `signoff/` (khutap.toml, the design; vcdl.toml,
  the drawn line), and prints `signoff/pending`.

`make` alone builds everything. `.ci/run` installs what the project uses and calls `make test`.
`make dcc-bench` runs the corrector's s curve with its mismatch samples outside CI (27 runs of
6..10 minutes each).

## Tools this project needs

- `signoff`, the sign-off command installed on this machine (`signoff help`). It is the
  project's sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means every failure is on the pending list.
- ngspice 45, xschem, Magic and KLayout (the line's layout and its checks), Icarus Verilog 13
  (iverilog, vvp), Yosys with read_slang, the sky130A kit
  under `$PDK_ROOT`, GNU make, Python 3.11 with the packages in `requirements.txt` (cocotb among
  them; installed by `.ci/run`).

## Layout of the repository

- `xschem/` leaf cells (one .sch and .sym each), netlisted into `build/xschem/` by `make`.
- `layout/vcdl.tcl` the delay line drawn in Magic with the kit's device generators; `make
  layout` writes `build/layout/vcdl.gds`.
- `blocks/` one SPICE subcircuit a block, and `khutap.spice`, the level above.
- `rtl/` the logic, one module a file; `tb/` its cocotb bench around the model, the Icarus
  reset test, the d_cosim top and its smoke deck (`tb/logic.mk`).
- `model/` the phase-domain model (NumPy, SciPy): plant, sequence, loop.
- `benches/` the block benches (`line.py`, `interp.py`, `dcc.py`, `tapsamp.sp`, `pfdcp.sp`,
  `dutydet.sp`), the model's block runs (`model_blocks.py`) and the loop bench (`loop.py`).
- `khutap/` the project's measurements (raw files, edges, duty, spacing, DNL, phase error, lock).
- `tests/` pytest; `tests/cases/` inputs the project writes (among them behavioural stand-ins
  of the blocks, used to test the loop bench); `tests/faults/` the planted faults.
- `signoff/` the configuration, the locked limits' copies and `pending`.
- `doc/` the review table (`design_review.rst`), design notes (`notes/`), plots, and
  `results.py`, which writes the results table above from a signoff run.
