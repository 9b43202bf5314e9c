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

Every figure below is from the spec stage of `.ci/run` on a clean clone of 545a9f5, empty HOME,
8 cores, unless its row names CI 126550e (its benches have not changed since) or 9c4380c (the dcc
bench's mismatch row, read off its samples' logs: 545a9f5's run hung in one of its samples,
doc/notes/dcc-trim-op-hang.md). The line is its
extraction (signoff's PEX of build/layout/vcdl.gds); the other blocks are their transistor
schematics. The model's rows are the phase-domain model with parameters from block runs at the
same corner. The logic's rows are RTL in Icarus around the model; the flow's are the routed logic.
"lock-corners" is `make lock-corners` (doc/lock_corners.csv).

| row (limit) | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| duty_trimmed (>= 48 <= 52 %) | 49.81 | 50.05 | 49.48 | reference run |
| duty_trimmed_mismatch (>= 48 <= 52 %), 8 samples | 49.82..50.23 | 50.31..50.63 | 49.58..49.84 | dcc bench (9c4380c) |
| tap_spacing (<= 12 ps), worst of 8 | 8.45 | 8.04 | 7.31 | line bench |
| tap_spacing_stretch (<= 8 ps), stretch | 8.45 (missed) | 8.04 (missed) | 7.31 | line bench |
| line_min_delay (<= 1190 ps) | 853.3 | 1068.3 | 684.6 | line bench |
| line_max_delay (>= 2625 ps) | 5017.1 | 5871.5 | 3961.1 | line bench |
| band_overlap (>= 10 %) | 44.6 | 40.2 | 46.8 | line bench |
| interp_dnl (<= 0.5 LSB), 800 / 400 MHz | 0.2489 / 0.2063 | 0.2312 / 0.2036 | 0.2282 / 0.2715 | interp bench |
| interp_monotonic (>= 1), 800 / 400 MHz | 1 / 1 | 1 / 1 | 1 / 1 | interp bench |
| lock_typical, lock_corners (>= 1) | 1 | 1 | 1 | settling and reference runs |
| static_phase_error (<= 25 ps) | 3.470 | 0.231 | 5.515 | settling run |
| vctrl_locked (>= 0.35 <= 1.35 V) | 0.651 | 0.866 | 0.978 | settling run |
| power (<= 8 mW) | 9.06 (missed): analog 7.572 + logic 1.49 | - | - | analog: reference run; logic: flow bench (c21bddc) |
| model_agreement (<= 20 %) | 1.9 | 4.2 | 3.0 | settling run against the model |
| lock_cycles (<= 8000 cycles), 800 / 400 MHz | 1992 / 2192 | 2016 / 2200 | 2120 / 2168 | model bench |
| loop_bandwidth (<= 0.05), 800 / 400 MHz | 0.0192 / 0.0475 | 0.0113 / 0.0429 | 0.0306 / 0.0464 | model bench |
| jitter (<= 3.5 ps rms) | - | no bench yet | - | signoff/pending |
| logic rows (failures 0, unknown outputs 0, trim_fail and false lock flagged) | 0, 0, 1, 1 | - | - | logic bench |
| flow setup / hold slack (>= 0 ns), violations (<= 0) | 0.792 / 0.107 / 0 | - | - | flow bench |
| vctrl_node_flat (<= 5 %) | 2.44 | 2.36 | 2.93 | model bench |
| window_kick (<= 2 mV) | 1.013 | 0.860 | 1.208 | dutydet bench (126550e) |
| detector_offset (<= 0.5 %) | 0.0039 | 0.0430 | 0.0195 | dutydet bench (126550e) |
| detector_ripple (<= 0.2 %) | 0.223 (missed) | 0.136 | 0.377 (missed) | dutydet bench (126550e) |
| pump_offset (<= 8 ps) | 6.10 | 7.93 | 8.13 (missed) | pfdcp bench (126550e) |
| pump_match (<= 2 %) | 0.123 | 0.416 | 0.280 | pfdcp bench (126550e) |
| pfd_reset_pulse (<= 250 ps) | 181.5 | 230.1 | 141.4 | pfdcp bench (126550e) |
| line_pass_400 (<= 0.35 V) | 0.35 | 0.35 | 0.35 | line bench |
| line_pass_800_b2 (<= 0.35 V) | 1.159 (missed) | 1.101 (missed) | 0.35 | line bench |
| line_pass_800_b3 (<= 0.35 V) | 1.159 (missed) | 1.101 (missed) | 1.217 (missed) | line bench |
| line_drift (<= 1 %) | 0.74 | 0.12 | 0.82 | line bench |
| interp_duty_spread (<= 0.5 %), 800 / 400 MHz | 2.94 / 2.02 (missed) | 2.33 / 1.51 (missed) | 2.49 / 2.82 (missed) | interp bench |
| loop_duty_code37 (>= 48 <= 52 %) | 49.61 | 50.40 | 48.28 | held deck |
| loop_lock_flag (>= 1) | 1 | 1 | 1 | settling run |

At the crossings (`make crossings`: benches/crossings.toml, outside CI, on 545a9f5's line,
extracted, band ends held at 5 ps), ss_cold (ss, 1.71 V, -40 C) reads min_delay 1146.0 ps and an 800 MHz lock
point at 1.153 V in band 0, inside vlo..vstart (0.380..1.197 V); ff at 1.89 V and 105 C reads
max_delay 3140.4 ps and band overlap 25.8 % (5.7 % on d349b79's line,
doc/notes/vcdl-band-overlap-ff-hot.md). Missed at ss_cold: bands 1..3 lose a 400 MHz clock at
0.35 V, so overlap is not read there, and the window comparator reads vstart + 10 mV as below
vstart (line_ss_cold, window_ss_cold; doc/notes/line-ss-cold.md).

Over 24 mismatch draws at each of tt and ss_hot (`make spacing`: benches/spacing.toml, outside
CI, on 545a9f5's line, extracted), tap spacing reads 8.45 ps worst at tt (draw 4) and 8.04 at ss_hot (draw 5)
against 12; CI's row reads 8 draws (doc/notes/tap-spacing-draws.md).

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
well under the whole loop's (0.27 against 6.54 ps at tt, 2.08 against 3.43 at ss_hot, CI 4cdbfb5
against `make lock-corners` on d3a2837): its fitted taps' edges are not the line's (pending,
loop_two_run). At ss_hot in CI 1d9a0ca the settling run settles (0.28 ps) but the logic's flag
stays down (pending, lock_corners).

The whole transistor loop is the main job (`make lock`) and `make lock-corners`
(doc/lock_corners.csv: `make lock-corners` on a60f706, the extracted line, three corners side by
side beside CI's run of 82073f5 on 8 cores; the "+" after the commit is the tree's own
doc/lock_corners.csv from an earlier run, its only change). tt locked: SPE 0.68 ps, duty 49.74 %,
7.37 mW, 274 cycles, 79.7 minutes, but model_err 21.7 % against 20 (46 cycles on transistors, 56
in the model; lock_model_agreement on signoff/pending). ss_hot locked: 3.41 ps, 50.25 %,
model_err 5.3 %, 325 cycles, 77.8 minutes. ff_cold ran past lock.toml's 90 minutes in its loop
(line 4.3, calibration 25.4, the model's block runs 17.9; the same at b63707d, 90.2 minutes),
so it has no figures there (lock_corners_ff_cold on signoff/pending). At 400 MHz (`make lock CORNER=tt FIN_MHZ=400` on dad86b5) the whole loop locked in
40.0 minutes: SPE 4.89 ps, vctrl 0.760 V, duty 49.94 %, 4.26 mW; its model_err read 68.8 %
(n_tr 16 against 27) before the model had the pfd's start (model_agreement_400 on
signoff/pending). Neither has been run on the re-sized line yet. The pfd's arm now opens on the
first ref rise after start (46d8816), so ck8 edge k meets ck0 edge k+1 at any gap: the
reference run, started 20 ps short, corrects with the right sign at every corner (-9.5 -> -7.5,
-18.5 -> -17.6, -17.0 -> -15.0 ps at tt / ss_hot / ff_cold, CI 1d9a0ca; at ff_cold it went -10.3
-> +31.7 before, doc/notes/pfd-start-arm-late.md).

`.ci/run` on a clean clone of f7b0733 (empty HOME, CI=true, 8 cores, nothing else running): exit 0,
"CI wall time: 69 minutes", past the 60 aimed at (bench_minutes on signoff/pending).
khutap.toml SIGNOFF OPEN: spec 37 of 43 items in 3069 s, every miss on signoff/pending; faults
3 of 3 in 1066 s. vcdl.toml SIGNOFF PASS beside it; pytest 186 passed. Jobs by their run folders'
file times: loop 29.7 / 28.2 / 37.7 minutes at tt / ss_hot / ff_cold, line 18.6 / 17.0 / 20.3 at tt / ss_hot /
ff_cold, of which the eight held band ends took 13.8 at tt. The same command on e4ac4e0, an hour before
on the same machine, ran 56.7 minutes with every bench 18..27 % shorter. It exited 2 on lock_cycles
at ff_cold, 800 MHz: the model bench read band 0 at 0.6 V as losing pulses
(doc/notes/model-line-lost-pulse-count.md, mended in 5e99d89). Earlier runs: doc/notes/ci-minutes.md.

`.ci/run` on a clean clone of 545a9f5, twice: the dcc bench's trim deck at ff_cold, sample 5,
hung in ngspice's fallback transient op for signoff's 40 minutes, so duty_trimmed_mismatch gave no
value and the spec stage failed (doc/notes/dcc-trim-op-hang.md, mended in 9c4380c). Every other
row of the first run is in the table above. On a clean clone of 9c4380c the same sample's three
transient ops finished and all 24 dcc samples read a duty; that run had not ended when these
documents were written.

Power at tt by block (reference run, CI 545a9f5), mW: rx 0.07, dcc 1.01, dcc_ref 0.03, vcdl 3.10,
pfd 0.33, cp 0.26, tapsamp 0.45, div8 0.04, interp 0.91, obuf 1.24, dutydet 0.00, tap dummies
0.13; 7.57 for the analog blocks, and the routed logic's 1.49 (flow bench, c21bddc) makes 9.06 mW
at tt against the specification's 8: the power requirement is missed (power_total on
signoff/pending). The locked row power reads the analog blocks alone. The line's 3.10 is over its
budget of 2.8 (vcdl_targets).

![lock transient at tt](doc/plots/lock_tt.png)

The drawn line (layout/vcdl.tcl, `make layout`; picture by `make plots`) has the switch pair
6 / 4.2 um in two fingers, the starve P 54 um in four on a 4.5:1 mirror, and band MIMs of 3.5 /
2.4 / 2.8 um, each behind its own lvt switch (1.5 / 1 / 1 um) in series with its top plate. The
MIMs sit over the N side. b8 drives a ninth a stage, a9, drawn as every a, so ck8 sees the load
ck1..ck7 see. Each tap's first stage is 1.5 / 3 um, its second 4 / 2 um. The cell is 154.7 x
27.9 um (4316.2 um2), with 938 fF of wiring in Magic's capacitance-only extraction (signoff's
extraction of it, summed). It has zero DRC errors in the
kit's KLayout deck and Magic's full rules, and its LVS matches blocks/vcdl.spice, which carries
no estimated wire loads (doc/notes/layout-compact.md, vcdl-series-bands.md,
vcdl-band-overlap-ff-hot.md). Both configurations simulate the extraction: signoff/khutap.toml in
every bench (vcdl's layout key), signoff/vcdl.toml alone with its loads' input gates
(doc/notes/line-alone-loads.md). Corner runs merge its fingers into devices with m
(doc/notes/extracted-fingers-merged.md); mismatch runs keep them. The line bench reads each band
end at 400 MHz held from its operating point at a 5 ps step, and only once it moves less than
1 ps a cycle.

| line, ps | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| min_delay, first drawing's sizes, 1 fF a node (limit 1190) | 844 | 1089 | 667 | schematic, CI 4cdbfb5 |
| min_delay, first drawing, extracted | 1349 | 1731 | 1063 | `signoff sim signoff/vcdl.toml line` on 516ac41 |
| min_delay, re-sized, extracted | 952.1 | 1189.1 | 735.9 | signoff/vcdl.toml's line bench on eaabfc4, b8bcc3f's drawing |
| band 0 at vstart / vtest, re-sized, extracted (aim at ss_hot 1060 / 1125) | 956.7 / 988.1 | 1219.0 / 1250.4 | 742.9 / 768.9 | the same |
| band 0 at vstart / vtest, re-sized, schematic with the drawn loads | | 1193.3 / 1227.4 | | `signoff sim signoff/khutap.toml line --samples 0` on 10bbf0c |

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
