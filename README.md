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

RESULTS_TABLE

## Commands

Two commands do all set-up on a fresh machine of this kind:

- `make lock`: the main job. The closed transistor loop with the logic's RTL in ngspice
  (d_cosim, Icarus) at one corner, rate and input duty, through `signoff sim signoff/khutap.toml
  loop`. Pick them with `make lock CORNER=ss_hot FIN_MHZ=800 DUTY_IN=40` (corners tt, ss_hot,
  ff_cold; the defaults are tt, 800, 40). It prints the bench's lines as they come (band search,
  calibration, loop, model) and ends with one line: corner, rate, duty: locked, SPE, vctrl,
  duty, power, minutes. It takes about 45 minutes at tt on one core. Results
  land in `build/lock/CORNER_FIN_DUTY/` (the run's decks, logs and command.log) and the lock
  transient in `build/plots/lock_CORNER_FIN_DUTY.png`; `make plots` copies the tt plot into
  `doc/plots/`. It exits non-zero when a row is missed, after printing its line.
- `make test`: builds everything from source, checks the RTL (Icarus, Yosys with read_slang,
  no latch), runs the d_cosim smoke deck and the pytest tests, runs `signoff run` on every
  configuration in `signoff/`, and prints `signoff/pending`.

`make` alone builds everything. `.ci/run` installs what the project uses and calls `make test`.
`make dcc-bench` runs the corrector's bench with its mismatch samples outside CI (its 27 runs
take 11..22 minutes each).

## Tools this project needs

- `signoff`, the sign-off command installed on this machine (`signoff help`). It is the
  project's sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means every failure is on the pending list.
- ngspice 45, xschem, Icarus Verilog 13 (iverilog, vvp), Yosys with read_slang, the sky130A kit
  under `$PDK_ROOT`, GNU make, Python 3.11 with the packages in `requirements.txt` (cocotb among
  them; installed by `.ci/run`).

## Layout of the repository

- `xschem/` leaf cells (one .sch and .sym each), netlisted into `build/xschem/` by `make`.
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
