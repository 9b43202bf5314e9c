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
estimated wire loads), except the model's rows, which are the phase-domain model with
parameters from block runs at the same corner, the logic's rows (RTL in Icarus around the
model) and the flow's (the routed logic). Nothing in the table is from the extracted line yet.
Each row names its run: "CI 4cdbfb5" is `.ci/run` on a clean clone of 4cdbfb5 with an empty
HOME and the machine to itself, "sim C" is `signoff sim signoff/khutap.toml BENCH --corner C` on
the commit given (benches unchanged since; CI 4cdbfb5 read the same worst figure), and
"lock-corners" is `make lock-corners` (doc/lock_corners.csv).

| row (limit) | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| duty_trimmed (>= 48 <= 52 %) | 49.82 | 50.59 | 49.46 | CI 4cdbfb5, reference run |
| duty_trimmed_mismatch (>= 48 <= 52 %) | 50.207 | 50.680 | 49.568 | CI 4cdbfb5, worst of 8 |
| tap_spacing (<= 12 ps) | 8.31 | 8.63 | 8.08 | CI 4cdbfb5, worst of 8 |
| tap_spacing_stretch (<= 8 ps), stretch | 8.31 (missed) | 8.63 (missed) | 8.08 (missed) | CI 4cdbfb5 |
| line_min_delay (<= 1190 ps) | 844 | 1092.3 | 666.5 | CI 4cdbfb5 |
| line_max_delay (>= 2625 ps) | 4235.5 | 5423.2 | 3076.8 | CI 4cdbfb5 |
| band_overlap (>= 10 %) | 63.1 | 52.7 | 67.5 | CI 4cdbfb5 |
| interp_dnl (<= 0.5 LSB), 800 / 400 MHz | 0.1845 / 0.1810 | 0.1815 / 0.2072 | 0.3464 / 0.2939 | CI 4cdbfb5 (0.5852 at ff_cold 400 at T/50 steps before 0d05d8a) |
| interp_monotonic (>= 1), 800 / 400 MHz | 1 / 1 | 1 / 1 | 1 / 1 | CI 4cdbfb5 |
| lock_typical, lock_corners (>= 1) | 1 | 1 | 0 (missed) | CI 4cdbfb5, settling and reference runs (ff_cold: the reference run overshoots, the pfd's start) |
| static_phase_error (<= 25 ps) | 0.265 | 2.075 | 1.816 | CI 4cdbfb5, settling run |
| vctrl_locked (>= 0.35 <= 1.35 V) | 0.828 | 0.7461 | 0.8199 | CI 4cdbfb5, settling run |
| power (<= 8 mW) | 6.5495 | - | - | CI 4cdbfb5, reference run |
| model_agreement (<= 20 %) | 5.4 | 3.8 | 11.6 | CI 4cdbfb5, settling run against the model with the pfd's t_arm |
| lock_cycles (<= 8000 cycles), 800 / 400 MHz | 2152 / 2192 | 2040 / 2200 | 2248 / 2160 | CI 4cdbfb5, model bench |
| loop_bandwidth (<= 0.05), 800 / 400 MHz | 0.0324 / 0.0373 | 0.0162 / 0.0391 | 0.0362 / 0.0308 | CI 4cdbfb5, model bench |
| jitter (<= 3.5 ps) | - | not run | - | no bench yet |
| logic rows (failures 0, unknown outputs 0, trim_fail and false lock flagged) | 0, 0, 1, 1 | - | - | CI 4cdbfb5 |
| flow setup / hold slack (>= 0 ns), violations (<= 0) | 0.792 / 0.107 / 0 | - | - | CI 4cdbfb5, flow bench |
| vctrl_node_flat (<= 5 %) | 3.33 | 2.85 | 4.05 | CI 4cdbfb5 |
| window_kick (<= 2 mV) | 1.231 | 1.044 | 1.468 | sim 07fdfb3 |
| detector_offset (<= 0.5 %) | 0.0039 | 0.0430 | 0.0195 | sim 07fdfb3 |
| detector_ripple (<= 0.2 %) | 0.223 (missed) | 0.136 | 0.377 (missed) | sim 07fdfb3 |
| pump_offset (<= 8 ps) | 6.21 | 8.08 (missed) | 8.24 (missed) | sim 2b6c12f |
| pump_match (<= 2 %) | 0.123 | 0.416 | 0.280 | sim 2b6c12f |
| pfd_reset_pulse (<= 250 ps) | 181.5 | 230.2 | 141.3 | sim 2b6c12f |
| line_pass_400, line_pass_800_b2 (<= 0.35 V) | 0.35, 0.35 | 0.35, 0.35 | 0.35, 0.35 | sim 2b6c12f |
| line_pass_800_b3 (<= 0.35 V) | 1.159 (missed) | 1.101 (missed) | 0.35 | CI 4cdbfb5 |
| line_drift (<= 1 %) | 1.22 (missed) | 2.27 (missed) | 0.64 | CI 4cdbfb5 |
| interp_duty_spread (<= 0.5 %), 800 / 400 MHz | 3.53 / 2.25 (missed) | 3.89 / 1.97 (missed) | 3.24 / 3.48 (missed) | CI 4cdbfb5 |
| loop_duty_code37 (>= 48 <= 52 %) | 49.68 | 52.42 (missed) | 47.22 (missed) | CI 4cdbfb5, held deck |
| loop_lock_flag (>= 1) | 1 | 1 | 1 | CI 4cdbfb5, settling run |

Rows missed are on signoff/pending with their reasons; of the locked rows, jitter has no bench
yet. The logic's flow: setup +0.792 ns and hold +0.107 ns, worst of slow and fast with the 5 %
derate, 0 routing and antenna violations, 7.4 minutes on 2 cores (`signoff sim` on the flow
bench, c21bddc); its power at tt is 1.49 mW with its inputs at 0.02 a cycle (OpenSTA on the
routed netlist and parasitics) against a budget of 0.4 (pending, doc/notes/flow-logic-power.md).

The loop bench in CI is the specification's two-run form (benches/loop.py; doc/notes/loop-two-run.md).
It measures the line at its corner, presets band and vctrl 0.1 T short, calibrates the trim on
the corner's transistors (ckout's duty against code with the line held at its lock point, the
detector's trip from rx, obuf and dutydet, the logic's SAR on that curve), takes the model's
block runs, then:
- the reference run: ten cycles of the whole transistor deck with the logic in d_cosim, started
  with the line 20 ps short of T and the trim pins at the calibrated code: the count (edge k of
  ck8 against edge k+1 of ck0), the sampler's pattern against the taps, the correction's sign,
  ckout's duty (duty_pct) and the power by block (power_mw);
- the settling run: the line, div8 and the corrector's output replaced by models fitted at the
  corner (the line's Td(vctrl) within 1.1 ps at its measured points at tt, its bias pole, the
  vctrl load; interp and obuf left out), rx, pfd, cp, tapsamp and dutydet on transistors, the
  logic in d_cosim, from the preset for the model's count of cycles: locked (with the reference
  run's count, pattern and sign), spe_ps, vctrl_v, n_tr, model_err_pct, logic_locked.
Each figure prints under its run's name too (ref_*, settle_*). The settling run's spe_ps reads
well under the whole loop's (0.27 against 6.54 ps at tt, 2.08 against 3.43 at ss_hot): its
fitted taps' edges are not the line's (pending, loop_two_run).

The whole transistor loop is the main job (`make lock`) and `make lock-corners`
(doc/lock_corners.csv, d3a2837; its tree then held edits to model/ that stay inert with that
commit's bench, t_arm at 0, and to benches/model_blocks.py that move no figure, 5043af3; three
corners side by side beside design runs, a load of 8..10): all three locked. tt SPE 6.54 ps,
duty 49.70 %, 6.57 mW, model_err 17.6 %, 359 cycles, 54.2 minutes; ss_hot 3.43 ps, 50.75 %,
13.1 %, 395 cycles, 51.3 minutes; ff_cold 7.76 ps, 49.28 %, 7.51 mW, 13.0 %, 289 cycles, 69.7
minutes, all under the bench's 90. At 400 MHz (`make lock CORNER=tt FIN_MHZ=400` on dad86b5)
the whole loop locked in 40.0 minutes: SPE 4.89 ps, vctrl 0.760 V, duty 49.94 %, 4.26 mW; its
model_err read 68.8 % (n_tr 16 against 27) before the model had the pfd's start
(model_agreement_400 on signoff/pending). The pfd's arm opens 240..390 ps after the first fb
edge after start, so a start within that of T pumps dn for a whole cycle
(doc/notes/pfd-start-arm-late.md, pfd_start_arm): the loop still locks from the right side.

CI took 66 minutes (`.ci/run` on a clean clone of 4cdbfb5, empty HOME, the machine to itself,
8 cores), against 60 (pending, ci_minutes; doc/notes/ci-minutes.md): signoff's spec 43.7
minutes (77 jobs, 312 job-minutes: dcc 103, loop 73, line 42, model 41, interp 40), its faults
23.1 (the pump-mirror fault reruns the model bench a corner after another: tt 6, ss_hot 6,
ff_cold 11), vcdl.toml beside them 22.6, pytest beside them 2.9 (171 passed). The loop bench took
22.7 / 23.0 / 27.5 minutes at tt / ss_hot / ff_cold (line 2.3 / 2.1 / 3.6, calibration 4.5 / 4.2
/ 10.2, the model's block runs 3.4 / 3.3 / 4.4, reference run 3.4 / 2.9 / 4.0, fit 0.4, settling
run 8.4 / 9.9 / 4.1).

Power at tt by block (reference run, CI 4cdbfb5), mW: rx 0.07, dcc 0.98, dcc_ref 0.03, vcdl 2.19, pfd 0.31, cp 0.26, tapsamp 0.43, div8 0.04, interp 0.99, obuf 1.24, dutydet 0.003; 6.55 in all (the logic's 1.49 from the flow is not in it).

![lock transient at tt](doc/plots/lock_tt.png)

The drawn line (layout/vcdl.tcl, `make layout`; picture by `make plots`) is the stage re-sized
for its wiring (efd3e5e: switch pair 6.5 / 4.5 um in two fingers, starve P 54 um in four, bias
1.5x on a 4.5:1 mirror, bands 3.0 / 3.0 / 2.8 um MIMs), drawn with the band MIMs over the N side
and each switch under its plate (b8bcc3f): 149.2 x 29.9 um, 4462.7 um2, 895 fF of wiring in
Magic's capacitance-only extraction (a / b 6.8 / 7.0 fF a node, 8.6 / 8.9 on the first drawing),
zero DRC errors in the kit's KLayout deck and Magic's full rules, LVS matched against the
schematic without its estimated wire loads (doc/notes/layout-compact.md). The schematic carries
the drawing's measured loads, each band plate's 2.2 fF over the substrate among them
(doc/notes/layout-floating-plates.md), and signoff/khutap.toml still simulates it; the extracted
line is signoff/vcdl.toml's, alone with its loads' input gates (doc/notes/line-alone-loads.md).

| line, ps | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| min_delay, first drawing's sizes, 1 fF a node (limit 1190) | 844 | 1089 | 667 | schematic, CI 4cdbfb5 |
| min_delay, first drawing, extracted | 1349 | 1731 | 1063 | `signoff sim signoff/vcdl.toml line` on 516ac41 |
| min_delay, re-sized, extracted | 952.1 | 1189.1 | 735.9 | signoff/vcdl.toml's line bench on eaabfc4, b8bcc3f's drawing |
| band 0 at vstart / vtest, re-sized, extracted (aim at ss_hot 1060 / 1125) | 956.7 / 988.1 | 1219.0 / 1250.4 | 742.9 / 768.9 | the same |
| band 0 at vstart / vtest, re-sized, schematic with the drawn loads | | 1193.3 / 1227.4 | | `signoff sim signoff/khutap.toml line --samples 0` on 10bbf0c |

The reach at ss_hot is not met (vcdl_reach on signoff/pending): an off band's floating plate
loads out through its MIM.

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
  line: corner, rate, duty: locked, SPE, vctrl, duty, power, minutes. It took 51..70 minutes a
  corner in `make lock-corners` on d3a2837 (three side by side at a load of 8..10), 40 at tt and
  400 MHz. Results land in
  `build/lock/CORNER_FIN_DUTY/` and the lock transient in `build/plots/lock_CORNER_FIN_DUTY.png`;
  `make plots` copies the tt plot into `doc/plots/`. It exits non-zero when a row is missed, after
  printing its line.
- `make test`: builds everything from source, checks the RTL (Icarus, Yosys with read_slang,
  no latch), runs the d_cosim smoke deck, draws the line (`make layout`), runs `signoff run` on
  every configuration in `signoff/` (khutap.toml, the design, on every core; vcdl.toml, the drawn
  line, beside it on one) with the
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
