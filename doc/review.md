# khutap review table

Each finding of the design review of the plan (R1..R10, in the design review's table) with the
test or run that answers it, and where it stands now. "Built" means the structural fix is in
the block's netlist; "answered" means the named run was made and its figure is given, with the
run. A bench that is named but "not run yet" has not been written or run.

| # | finding | fix built into | answered by | status now |
|---|---|---|---|---|
| R1 | Line too slow at the slow corner | vcdl: one current-starved inverter a rail a stage, pseudo-differential rails with weak cross-coupling, minimum L in the switching pair, 2L in starve and mirror devices | line bench at ss_hot, extracted: min_delay_ps and band 0 at vtest | Built. The line bench of the specification is not run yet (benches/line.sp is the block's design deck, schematic only); the loop bench's own line measurement at ss_hot is in the results below. |
| R2 | Bands do not span the corners | vcdl: thermometer bt2..bt0 switching three MIM caps a cell in geometric steps; resistor-degenerated V-to-I | line bench at all three corners: min_delay_ps, max_delay_ps, overlap_pct, P | Built. Not answered: the line bench is not run yet. |
| R3 | Interpolator slew does not follow the rate | interp: the picked edges pass replica line cells on their own copy of the line's bias with the band caps switched by bt2..bt0 | interp bench at 400 MHz in the loop's band, every corner | Built (interp has a vctrl pin for it: see departures). Not answered: the interp bench of the specification is not run yet. |
| R4 | Static phase error at the slow corner | pfd: custom fast-reset flops, identical ref/fb input buffers; cp: replica branch held at vctrl by an amplifier | loop bench spe_ps at ss_hot; pfd/cp block bench (benches/pfdcp.sp) for pulse width and mismatch | Built. Loop bench (schematic): spe_ps 4.09 at tt, 7.67 at ss_hot, 15.75 at ff_cold, against 25. The pfd/cp design deck (tt and ss_hot): reset pulse 163/179 ps at tt, 201/222 ps at ss_hot (limit 250), DC up/down mismatch 0.12 % at tt and 0.58 % at ss_hot over 0.35..1.25 V. |
| R5 | Transistor loop may not fit CI | loop bench starts 0.1 T short, fixed cycle count, prints its minutes | loop bench minutes at each corner; CI wall time in the README | Answered: in a clean-clone run of .ci/run (three corners in parallel, 8 cores), line measurement 5.1 / 5.0 / 7.0 minutes and loop 17.1 / 16.6 / 18.9 minutes at tt / ss_hot / ff_cold; under 30 minutes a corner, so no two-run form is needed yet. CI wall time 26 minutes (README). |
| R6 | Lock monitor read the duty edge | (logic) lock on q7 = 1, q1 = 0 and the vctrl window | logic bench at 40, 50, 60 % duty | Not built: the logic is a later part. The loop bench judges lock on ck8 against ck0 itself. |
| R7 | Interpolator wrap carried the phase error | interp: k = 7 pairs ck7 with ck0; ck8 drives only the pfd and the line's matched dummy | interp bench with the line at Td = T + 25 ps | Built. Not answered: the interp bench of the specification is not run yet. |
| R8 | Preset was not a minimum-delay start | pfd counts fb first after start (an arming flop); the loop bench starts the line 0.1 T short, never long | logic bench cases; model lock from every band edge; loop bench start | Built in the pfd. The loop bench's short start is answered: the line starts at 1125 ps (0.9 T) by its own measurement, and the first measured error is -144 ps at tt, -128 ps at ss_hot, -120 ps at ff_cold (never long). Logic and model cases are later parts. |
| R9 | Recovery re-preset the same band | (logic) loss and false lock return to the band search | logic bench: rate change, stopped clock, drift | Not built: the logic is a later part. |
| R10 | Corrector resolution across corners | dcc: 7-bit magnitude plus pol | dcc bench: range and LSB at each corner | Built. Not answered: the dcc bench of the specification is not run yet (benches/dcc_trim.sp is the block's design deck). |

## Departures from the plan in this first cut

Each block's design deck (benches/NAME.sp, schematic, tt unless named) made the figures
quoted; the notes in doc/notes/ hold the causes.

| block | departure from architecture.md | why |
|---|---|---|
| div8 | clocked from rx's output, not from ck0 | the control clock must run whatever the trim code or vctrl does (second review, cases 1 and 3) |
| interp | has a vctrl pin (ports ck0..ck7 s5..s0 bt2..bt0 vctrl out) | its replica stages need the line's bias, which the plan's port list did not carry |
| interp | two replica line cells in parallel a path | eight blend inputs load a replica 3..5x a line tap; one cell slewed far slower than the line |
| interp | DNL 0.54..0.76 LSB on ideal taps (benches/interp.sp), replica slew ~2.4 tap spacings | open: the step across each tap boundary is short (doc/notes/interp-boundary-step.md) |
| vcdl | cross-couple cells starved from the line's bias (vcdl_xc has vbp, vbn) | a fixed-strength cross-couple cost ~35 % speed and stalled the line at low current |
| vcdl | floor current from vbp | the line must toggle with vctrl railed at 0 V (second review, case 3) |
| vcdl | bands step ~1.45x (overlap 32..80 %), span 1.62..1.83x at ss_hot | band 3 must still pass 400 MHz at 0.35 V; the 1.8x span at ss_hot is open |
| vcdl | 1.58 mW at tt, 800 MHz (budget 1.5) | open |
| pfd | 0.32 mW (budget 0.1) | driving four pump switch gates and two flops at 800 MHz; the budget looks out of reach |
| cp | low-threshold PMOS in the up switches, preset switches and amplifier inputs | the standard PMOS is too weak at 1.25..1.35 V from 1.71 V |
| cp | the replica node is also the dump node, and gives the pump a memory (~0.7 Icp, 3..4 cycles) | as the plan says; a separate dump follower made the static error worse; the model must carry it |
| cp | ~17 ps static offset at zero phase error (switching charge, not DC mismatch) | open (doc/notes/cp-static-offset.md) |
| tapsamp | rank 1 is a TSPC with its x pull-down gated by the first clock inverter; rank 2 runs on the inverted clock | the plain TSPC behind one small clock gate sampled 164 ps late |
| tapsamp | at ss_hot, 40 % duty, q5 reads 0 (one bit wrong) | open: the falling-tap aperture does not track across corners; lock reads only q1 and q7 |
| dcc | replica and direct paths are full-swing current-starved chains (six stages), each biased by an NMOS source follower at its ladder tap with a resistor at its source (a V-to-I), not chains on a follower-set supply | a supply that is a fraction of vdd gave a 3..4x corner spread in the trim range, and its level shifters stretched the pulse by ~300 ps (doc/notes/dcc-corner-range.md, dcc-path-duty-distortion.md) |
| dcc | out = MAJ(direct, replica, pol) as a pol-switched NAND/NOR, the same function as inverting before and after the AND | one shared gate could not be balanced for AND and OR at once (doc/notes/dcc-maj-split.md) |
| dcc | s at code 127 is 283/235 ps at tt (pol 0/1), 234/120 ps at ss_hot, 350/323 ps at ff_cold; code 0 is transparent at tt (+4.8/-5.1 ps) but not at ss_hot (-27/-58 ps) or ff_cold (+25/+27 ps); the largest step measured 9.8 ps at ss_hot (benches/dcc_trim.sp, 15 of 127 steps visited) | open (doc/notes/dcc-range-budget.md): the plan's s_max >= 325 ps at the fastest corner and LSB <= 7.5 ps at the slowest are not met at every corner |
| obuf | a first inverter ahead of the three tapered stages, four in all | three stages inverted the clock: the loop printed ckout duty 62.55 % at 40 % input |
| obuf | 1.216 mW (budget 1.2) | 81 ps rise into 250 fF; the next size up costs more |
| dutydet | filter poles ~16 and ~6 ns, not 10 and 10 | the passive ladder loads itself; a faster slow pole breaks the 400 MHz ripple limit; strobe waits 80 ns |
| dutydet | window comparator with a low-threshold PMOS pair and a 1 pF hold cap on its reference | an NMOS pair is off at vlo; kickback flipped decisions |
| dutydet | each strobe kicks vctrl by ~6 mV (returns after the comparator resets) | open: watch it in the loop |

## Second review (cases on the plan, read and not simulated by the reviewer)

The cases and what was run for each are in doc/design_review.rst.
