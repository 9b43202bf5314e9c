# dcc: at code 0, pol 1 sat 50 ps wider than pol 0 (the dead zone at the pol boundary)

**Failed.** Loop bench, `--until calibrate`, ss_hot, 800 MHz, 40 % in (schematic, build/work/dcc/cal0):
ckout 42.48 % at pol 0 code 0, 57.36 % at pol 1 code 0, so the SAR kept pol 1 code 0. A quick deck
(rx, dcc, the line's input stage; 5 ps step; build/work/dcc/q/base5) read the dcc's output at
code 0 with the same 40 % input:

| corner | pol 0 | pol 1 | gap |
|---|---|---|---|
| ss_hot | 410.8 ps | 464.6 ps | +53.8 ps |
| tt | 416.5 | 486.5 | +70.0 |
| ff_cold | 439.1 | 495.3 | +56.2 |

The dcc bench missed it. It read pol 0 at 60 % input. A fixed skew e, met with opposite
polarity at the two pols, and the loss c of the narrow phase then give the same s0 = -(e + c)
at both pols. At one input the gap is 2e. The bench now also reads pol 0 at the same input, and
s0_ps is that gap.

**Cause.** Stage by stage at ss_hot (high times at each node, both pols):
- the AND: at code 0 both inputs switch together, so the parallel PMOS beat the series NMOS.
  yn's high gained 23..32 ps. That enters pol 1 as +e and pol 0 as -e.
- the front inverter (pol 1 only) and the back one (pol 0 only), P/N 3, did not track it: e of
  +48 / +10 ps at ss_hot, -9 / -18 ps at ff_cold.
- rx's load changed with pol: at pol 0 it drove x through the gate, at pol 1 only the inverter.
  That moved rx's own duty by 7 / 12 / 17 ps.
- the two chain halves cancel to within 15..20 ps. Each half meets its restorer and first
  stage at a different pulse width.

**Attempts** (quick deck, gap at code 0, ss_hot / tt / ff_cold):

| attempt | gap (ps) | offset at 40 % (ps) |
|---|---|---|
| built block | +54 / +70 / +56 | -74 / -59 / -29 |
| dummy loads on the unselected side | +31 / +55 / +44 | -91 / -67 / -33 |
| inversions as NAND copies, input buffer | +23 / +33 / +18 | -90 / -71 / -35 |
| and half A's restorer P 0.48 | -4 / +16 / +7 | -77 / -63 / -30 |
| ... this one in the loop's calibration | pol 1 - pol 0 at ckout -0.9 / +1.5 / -0.2 % | |

The last one lost the pulse at pol 0 code 255 (60 % in) at ss_hot, so the dcc bench failed. The
AND's pull-down was too slow for the 180 ps overlap, and the back copy loaded yn twice as
much as the old inverter.

**Fix.**
- Both inversions are copies of the AND at code 0: a NAND with its inputs tied. The front one
  is dcc_nand; the back one is dcc_nandh, half size, so yn stays lightly loaded.
- The AND's N stack is twice the PMOS width (2.52 um), even when both inputs move together. The
  gap then no longer moves with the NAND's sizing: 1.26 or 1.5 um N changed it by 1..3 ps.
- An input buffer (dcc_iba, dcc_ibb). Dummy gates and loads on the unselected side (xd, opd),
  so rx, n2, inc and yn see one load at either pol.
- The buffer's skew (P/N 1, then 3, widening the high phase) and half A's restorer (dcc_rsta,
  P 0.595 against 0.42) set the gap. Every other knob (NAND N, restorer P, the front copy's
  strength) moved ss_hot 1.6x more than tt. The buffer's skew moves them the opposite ways
  (+5 / -3 ps a step), and that is what brings tt in.

Quick deck (build/work/dcc/q/swN), gap at code 0: +0.2 ps at ss_hot, +4.4 at tt, +2.5 at ff_cold.
The offset against the input is +34 / +25..29 / +28..31 ps, the same at both pols. The SAR
trims it out.

**Result** (schematic, 800 MHz, 40 % in; the loop's calibration via build/work/dcc/khutap.toml):

| corner | pol 0 code 0 | pol 1 code 0 | trim ends | run |
|---|---|---|---|---|
| ss_hot | 64.67 % | 63.91 % | pol 0 code 78, 50.11 % | cal7, probe pr_ss |
| tt | 51.31 % | 51.51 % | pol 0 code 5, 50.06 % | cal8, probe pr_tt |
| ff_cold | 46.05 % | 45.80 % | pol 1 code 86, 49.98 % | cal10, codes 32..128 alone (op32) |

At ff_cold the calibration's code 32 hung in ngspice's transient op after codes 0 and 16 (twice).
Alone it converged, so codes 32..128 were run one deck each.

The dcc bench (build/work/dcc/d3, d4) trimmed to 50.49 % at ss_hot and 49.82 % at tt. At
steps of T/250 its own deck gives a pol 1 / pol 0 gap of +0.29 ps at ss_hot and +3.73 ps at tt
(sm_ss, sm_tt). At tt the LSB is 4.87 ps, monotonic, and s_max is 358 / 347 ps. At ff_cold the
bench as it now stands (d5) trimmed to 49.58 %, with s0_gap_ps +2.14, lsb_ps 7.10, monotonic 1 and
s_max 248 / 226 ps (against 325: dcc-reference-tracking.md).

**Left.** At ss_hot the dcc no longer narrows the clock at code 0, so pol 1 widens into the
low phase sooner. The pulse is lost from code 232. Codes 200..231 step up to 27 ps as the low
phase closes, so lsb_ps = 26.8 and monotonic = 0 there. Below code 200 the average step
over each 8 codes is 3.5 ps or less; it was not read code by code there. The ladder's range at ss_hot is twice what the plan needs (dcc-reference-tracking.md).

**Step size.** At T/50 (25 ps, as the loop's calibration and the dcc bench run it) the quick
deck read pol 0 10 ps narrower at tt than at 5 ps or 2 ps. The last two agree within 0.3 ps.
The dcc bench read the gap as -8.56 / +12.46 ps (ss_hot / tt) at T/50, so its code 0 points now
run at steps of T/250.

**Changed.** dcc_rsta P is now 0.8, not 0.595: under mismatch the gap is set to an overlap (dcc-code0-mismatch.md).
