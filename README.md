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
          |   |  +---- vstart (dcc_ref)    -> cp preset, dutydet ------+-----+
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
(RTL in Icarus around the model). Nothing in the table is from the extracted line yet. The
table comes from one run: `signoff run signoff/khutap.toml -j 8`, as `.ci/run` calls it, on a
clean clone of commit 44de2e7, written by `python3 doc/results.py build/signoff/khutap/spec
signoff/khutap.toml` from that run: each row's worst figure over its rates, duties and mismatch
samples at each corner; "-" where the row is not held at that corner; "not run" where a run gave
no value or its bench is not built. Rows are the specification's locked rows, then the
project's rows for the review's cases (doc/design_review.rst).

| row (limit) | tt | ss_hot | ff_cold |
|---|---|---|---|
| duty_trimmed (>= 48 <= 52 %) | 49.69 | 50.64 | 49.57 |
| duty_trimmed_mismatch (>= 48 <= 52 %) | 50.1 | 50.877 | 49.556 |
| duty_trimmed_stretch (>= 49 <= 51 %), stretch | 49.69 | 50.64 | 49.57 |
| duty_trimmed_mismatch_stretch (>= 49 <= 51 %), stretch | 50.1 | 50.877 | 49.556 |
| tap_spacing (<= 12 ps) | 8.78 | 8.19 | 5.97 |
| tap_spacing_stretch (<= 8 ps), stretch | 8.78 (missed) | 8.19 (missed) | 5.97 |
| line_min_delay (<= 1190 ps) | 844 | 1089.1 | 666.5 |
| line_max_delay (>= 2625 ps) | 4235.5 | 5423.2 | 3076.8 |
| band_overlap (>= 10 %) | 63.1 | 52.5 | 67.4 |
| interp_dnl (<= 0.5 LSB) | 0.318 | 0.2876 | 0.3627 |
| interp_monotonic (>= 1) | 1 | 1 | 1 |
| lock_typical (>= 1) | 1 | - | - |
| lock_corners (>= 1) | 1 | 1 | 1 |
| static_phase_error (<= 25 ps) | 7.44 | 5.92 | 8.43 |
| vctrl_locked (>= 0.35 <= 1.35 V) | 0.8356 | 0.7574 | 0.827 |
| power (<= 8 mW) | 6.5878 | - | - |
| model_agreement (<= 20 %) | 11.7 | 21.2 (missed) | 1.5 |
| lock_cycles (<= 8000 cycles) | 2240 | 2256 | 2328 |
| loop_bandwidth (<= 0.05) | 0.0373784 | 0.039082 | 0.0363114 |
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
| loop_duty_code37 (>= 48 <= 52 %) | 49.58 | 52.28 (missed) | 47.4 (missed) |
| loop_lock_flag (>= 1) | 1 | 1 | 1 |

That run ended SIGNOFF OPEN: every row it missed is on signoff/pending with its reason. Of the
locked rows, model_agreement at ss_hot (21.2 %: n_model 194 against n_tr 160) is the one
missed; it read 19.4 % in the run of 6458dc5 and 18.6 % in a single run before the corrector's
last change (doc/notes/loop-model-agreement.md). jitter and the flow rows have no bench yet.
The project's rows missed are the detector's ripple, the pump's offset and match at ss_hot,
band 3's lowest passing vctrl at 800 MHz, the line's duty drift, the interpolator's duty spread,
and the duty at phase code 37, which the interpolator's spread and the detector's trip
(below) now take past 52 % at ss_hot and under 48 % at ff_cold.

duty_trimmed_mismatch comes from the dcc bench: rx, dcc, the line's input stage, obuf into
250 fF and dutydet, one ngspice run a mismatch sample: the detector's comparator offset by
bisection with its filters on DC, then each SAR trial code from its own operating point,
decided as the detector decides at DC (the means of ckout and ckoutb against that offset), and
ckout's duty read at the trimmed code, all at T/250 steps (eight samples a corner, 2.8 to 6.6
minutes a run). The detector balances the means of ckout and ckoutb; at ss_hot that leaves
ckout's duty, read at its 50 % crossings, 0.4..0.7 % above 50 % (doc/notes/dutydet-mean-vs-crossing.md).

The loop bench (benches/loop.py): 800 MHz, 40 % input from 50 ohm with 80 ps edges, ckout into
250 fF. It measures the line at its corner, presets band and vctrl 0.1 T short, calibrates the
trim on the corner's transistors (ckout duty against code, the detector's trip from rx, obuf
and dutydet: 49.93 / 50.38 / 49.59 % at tt / ss_hot / ff_cold, and the logic's SAR on that
curve against that trip) while the model's block runs go beside it, then runs the whole
transistor deck with the logic's RTL in d_cosim, strapped to start in acquisition from those
codes, for a count of cycles taken from the model (its settling, or its entry into the fine
window plus the logic's flag, whichever is later); locked needs the error within 25 ps and
still over the last 64 cycles and the logic's locked flag up. Minutes a corner in the run of
44de2e7 (line, calibration with the model's runs beside it, loop and its cycles, all): tt
1.15 + 3.36 + 25.82 (389) = 30.71, ss_hot 1.15 + 3.27 + 26.03 (451) = 30.82, ff_cold 2.89 +
7.55 + 28.58 (310) = 40.12. That is over the specification's 30 minutes a corner; its two-run
form is not built yet (signoff/pending, loop_two_run). The loop and its calibration read duty at
T/50 steps, which read ckout 0.26 % wide at ss_hot on the dcc bench's deck
(doc/notes/bench-timestep-duty.md).

CI wall time: `.ci/run` on a clean clone of 44de2e7, with an empty HOME, took 100 minutes on 8
cores: the build and pytest (108 passed) 3, signoff's rows 59 (3553 s) and its three faults 39
(2358 s; each caught: the pump fault reruns the model bench at every corner). That is over the
specification's 30-minute aim; the loop's three corners (31, 31 and 40 minutes) and the faults
set it. The commits after 44de2e7 add the drawn line (signoff/vcdl.toml, about 8 minutes more)
and were not run through `.ci/run`.

Power at tt by block (run of 44de2e7), mW: vcdl 2.19, obuf 1.23, dcc 1.03, interp 1.00,
tapsamp 0.43, pfd 0.34, cp 0.26, rx 0.07, div8 0.04, dutydet 0.003; 6.59 in all.

![lock transient at tt](doc/plots/lock_tt.png)

The drawn line (layout/vcdl.tcl, `make layout`; picture by `make plots`): 255.9 x 19.2 um
outline, 4922 um2 and 834 fF of wiring in Magic's capacitance-only extraction, zero DRC errors
in the kit's KLayout deck and Magic's full rules; `signoff run signoff/vcdl.toml` on d9e626c
ends SIGNOFF OPEN. Its LVS waits on the schematic's estimated wire loads. Extracted (capacitance
only), with the pfd, tapsamp and interp schematics on its taps, the line's shortest delay is
(`signoff sim signoff/vcdl.toml line --corner C` on 516ac41):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| min_delay_ps, schematic (CI's run of 44de2e7) | 844 | 1089 | 667 |
| min_delay_ps, extracted (limit 1190) | 1349 | 1731 | 1063 |

At ss_hot and tt no band reaches T at 800 MHz on the extracted line: its a and b nodes carry
8.6..8.9 fF of wiring against the schematic's 1 fF (doc/notes/layout-wire-loads.md). No figure
in the table above is from the extracted line yet.

![vcdl layout](doc/plots/layout_vcdl.png)

The lock plot is from the run of 773d1af (`make plots`), before the last changes. The
corrector's s curve, largest step, pol gap and pol-flip runt (`make dcc-bench`) are outside CI.

## Commands

Two commands do all set-up on a fresh machine of this kind:

- `make lock`: the main job. The whole closed transistor loop with the logic's RTL in ngspice
  (d_cosim, Icarus) at one corner, rate and input duty, through `signoff sim benches/lock.toml
  loop` (`python3 benches/loop.py --whole`). Pick them with `make lock CORNER=ss_hot FIN_MHZ=800
  DUTY_IN=40` (corners tt, ss_hot, ff_cold; the defaults are tt, 800, 40). It prints the bench's
  lines as they come (band search, calibration, the model's block runs, loop) and ends with one
  line: corner, rate, duty: locked, SPE, vctrl, duty, power, minutes. It took 31..40 minutes a
  corner in CI's run of 44de2e7, before the loop lost its slow branch on vctrl. Results land in
  `build/lock/CORNER_FIN_DUTY/` and the lock transient in `build/plots/lock_CORNER_FIN_DUTY.png`;
  `make plots` copies the tt plot into `doc/plots/`. It exits non-zero when a row is missed, after
  printing its line.
- `make test`: builds everything from source, checks the RTL (Icarus, Yosys with read_slang,
  no latch), runs the d_cosim smoke deck, draws the line (`make layout`), runs `signoff run` on
  every configuration in `signoff/` (khutap.toml, the design; vcdl.toml, the drawn line) with the
  pytest tests beside it, prints pytest's log and `signoff/pending`, and fails if either failed.

`make` alone builds everything. `.ci/run` installs what the project uses and calls `make test`.
Outside CI: `make lock-corners` runs the whole transistor loop at tt, ss_hot and ff_cold side by
side (three ngspice) and writes `doc/lock_corners.csv`, a row a corner, failures too; `make flow`
runs the logic through the kit's OpenROAD flow alone (it is bench flow in CI); `make dcc-bench`
runs the corrector's s curve with its mismatch samples (27 runs of 6..10 minutes each).

## Tools this project needs

- `signoff`, the sign-off command installed on this machine (`signoff help`). It is the
  project's sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means every failure is on the pending list.
- ngspice 45, xschem, Magic and KLayout (the line's layout and its checks), Icarus Verilog 13
  (iverilog, vvp), Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under
  `$FLOW_HOME` (the logic's flow), the sky130A kit under `$PDK_ROOT`, GNU make, Python 3.11 with
  the packages in `requirements.txt` (cocotb among them; installed by `.ci/run`).

## Layout of the repository

- `xschem/` leaf cells (one .sch and .sym each), netlisted into `build/xschem/` by `make`.
- `layout/vcdl.tcl` the delay line drawn in Magic with the kit's device generators; `make
  layout` writes `build/layout/vcdl.gds`.
- `blocks/` one SPICE subcircuit a block (`dcc_ref.spice` is the references ladder that gives
  vlo, vtest and vstart), and `khutap.spice`, the level above.
- `rtl/` the logic, one module a file; `tb/` its cocotb bench around the model, the Icarus
  reset test, the d_cosim top and its smoke deck (`tb/logic.mk`).
- `flow/` the logic's OpenROAD design (`config.mk`, `constraint.sdc`) and `run.py`, which runs the
  kit's stock flow on sky130hd from outside `$FLOW_HOME` and reads its reports.
- `model/` the phase-domain model (NumPy, SciPy): plant, sequence, loop.
- `benches/` the block benches (`line.py`, `interp.py`, `dcc.py`, `tapsamp.sp`, `pfdcp.sp`,
  `dutydet.sp`, `div8.sp`), the model's block runs (`model_blocks.py`), the loop bench
  (`loop.py`: CI's two-run form, and `--whole`, the main job) and the configurations outside
  CI (`lock.toml`, `dcc.toml`).
- `khutap/` the project's measurements (raw files, edges, duty, spacing, DNL, phase error, lock,
  the two-run form's fitted line and its reference-run figures).
- `tests/` pytest; `tests/cases/` inputs the project writes (among them behavioural stand-ins
  of the blocks, used to test the loop bench); `tests/faults/` the planted faults.
- `signoff/` the configuration, the locked limits' copies and `pending`.
- `doc/` the review table (`design_review.rst`), design notes (`notes/`), plots,
  `lock_corners.csv` (written by `make lock-corners`), and `results.py`, which writes the results
  table above from a signoff run.
