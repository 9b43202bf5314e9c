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
          pol, t6..t0                      band bt2..bt0      phase s5..s0
              |                                  |                 |
 ckin -> rx -> dcc -> vcdl: input stage -ck0-> 8 stages -ck1..ck7-> interp -> obuf -> ckout (250 fF)
          |   |  ^           |ck0          |ck8   |ck1..ck8                   | out, outb/4
          |   |  |           +-> pfd <-----+      v                           v
          |   |  |                |  up, dn   tapsamp -q1..q8-> logic     dutydet -> ddec, vdec
          |   |  |                v                                          ^ vctrl, vlo, vstart
          |   |  |    vlo, vtest,cp -vctrl-> vcdl, interp, dutydet           |
          |   |  +---- vstart (dcc ladder) -> cp preset, dutydet ------------+
          +--> div8 -> clk_ctl (100 MHz at 800 MHz in), clocked from rx ahead of the corrector
```

Blocks are SPICE subcircuits in `blocks/` built from xschem leaf cells in `xschem/`;
`blocks/khutap.spice` is the level above them (`khutap_analog`). The control logic (sequencer,
band search, duty trim, lock detection, registers) is not built yet: until it is, the loop
bench drives the control pins itself.

## Results

Every figure below names the run that made it. All come from the transistor schematic (kit
devices with junction areas, estimated wire loads); nothing is extracted yet, and no figure
comes from a model. The loop figures are from `signoff sim signoff/khutap.toml loop --corner
tt,ss_hot,ff_cold` (bench loop, benches/loop.py), 800 MHz input at 40 % duty from 50 ohm with
80 ps edges, ckout into 250 fF, trim code 0 (there is no logic yet to run the trim), phase
code 0, started 0.1 T short of lock. CI's own `signoff run` prints the same figures for the
commit it checks.

| figure (limit) | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked, 1 = yes (lock_typical, lock_corners) | 1 | 1 | 1 |
| static phase error, ps (<= 25) | 4.09 | 7.67 | 15.75 |
| vctrl in lock, V (0.35..1.35) | 0.608 | 0.878 | 0.782 |
| band kept by the search | 1 | 1 | 2 |
| output duty, %, untrimmed (48..52 after trim) | 36.5 | 38.2 | 36.2 |
| power, mW (<= 8 at tt) | 5.64 | 5.37 | 7.48 |
| cycles to settle within 10 % of the 0.1 T step | 22 | 81 | 19 |
| line measurement, minutes (in CI's run) | 5.1 | 5.0 | 7.0 |
| loop run (216 cycles), minutes (in CI's run) | 17.1 | 16.6 | 18.9 |

The minutes are from a run of `.ci/run` on a clean clone of this commit's code on an 8-core
machine, the three corners in parallel; its `signoff run` printed the same loop figures as the
table, and ended SIGNOFF OPEN (every failure on the pending list). Each corner took 22..26
minutes with its line measurement, under the 30-minute aim, so the whole-transistor loop stands
in CI at every corner and the specification's two-run form is not needed yet. CI wall time
(`.ci/run`, start to end): 26 minutes.

Power at tt by block (same run), mW: vcdl 2.13, obuf 1.23, interp 0.76, dcc 0.51, pfd 0.32,
tapsamp 0.30, cp 0.26, rx 0.07, div8 0.04, dutydet 0.003.

![lock transient at tt](docs/plots/lock_tt.png)

Not met yet, and listed in `signoff/pending` with their reasons: the trimmed duty (no logic
yet), the model's agreement (no model yet), and every row whose bench is not written yet (line,
dcc, interp, noise, model, logic, flow). The blocks' own design decks (`benches/*.sp`) hold
first-cut figures per block; docs/review.md lists where each block departs from the plan.

## Commands

Two commands do all set-up on a fresh machine of this kind:

- `make lock`: the main job. Builds the leaf netlists, runs the closed transistor loop at
  the typical corner through `signoff sim signoff/khutap.toml loop --corner tt`, prints its
  figures and writes the lock transient to `docs/plots/lock_tt.png`.
- `make test`: builds everything from source, runs the pytest tests, runs `signoff run` on
  every configuration in `signoff/`, and prints `signoff/pending`.

`make` alone builds everything. `.ci/run` installs what the project uses and calls
`make test`.

## Tools this project needs

- `signoff`, the sign-off command installed on this machine (`signoff help`). It is the
  project's sign-off: its last line is the verdict, and only **SIGNOFF PASS** is signed off.
  SIGNOFF OPEN means every failure is on the pending list.
- ngspice 45, xschem, the sky130A kit under `$PDK_ROOT`, GNU make, Python 3.11 with the
  packages in `requirements.txt` (installed by `.ci/run`).

## Layout of the repository

- `xschem/` leaf cells (one .sch and .sym each), netlisted into `build/xschem/` by `make`.
- `blocks/` one SPICE subcircuit a block, and `khutap.spice`, the level above.
- `benches/` the loop bench (`loop.py`) and each block's design deck (`*.sp`).
- `khutap/` the project's measurements (raw files, edges, duty, spacing, phase error, lock).
- `tests/` pytest; `tests/cases/` inputs the project writes (among them behavioural stand-ins
  of the blocks, used to test the loop bench).
- `signoff/` the configuration, the locked limits' copy and `pending`.
- `docs/` the review table (`review.md`), design notes (`notes/`), plots.
