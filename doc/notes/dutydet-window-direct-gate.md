# dutydet: the window comparator's input filter set the loop's tail (R23)

**What failed.** The window comparator read vctrl through 100 k res_high_po into its own
1 pF MIM (vci). At ss_hot that is 1.11 pF behind 116 k (129 ns) on the loop node: the node
read 4.83 pF below 1 MHz and 3.93 pF above 10 MHz, a zero and pole at 1.2 and 1.6 MHz just
under the loop's ~2.3 MHz. The loop's tail ran on it (390..450 cycles), and the model needed
a slow capacitor (c_slow, tau_slow) to follow it (loop-model-agreement.md).

**Change.** vctrl drives the window StrongARM's input gate directly: no resistor, no
capacitor of its own. The reference side keeps its 1 pF hold (vref is not the loop node).

**Second failure: the direct gate kicked too hard.** With the 4/0.35 lvt input pair on vctrl
the kick on C_loop was 3.23 mV at ss_hot and 4.48 mV at ff_cold (vctrl = vlo - 10 mV),
against 2 mV. Cause: when the StrongARM evaluates, the tail and both drains of the input pair
go to vdd, so the pair's channel charge, about W L Cox (vdd - vctrl - |Vt|), is drawn
through the gate. It is largest at vlo and scales with W L. L is at the lvt minimum (0.35).
A same-size pfet on each input with source, drain and well on strobeb (the charge's mirror)
left 1.4 mV up and 2.6 mV down at ss_hot: it acts at the strobe edge, the pair over the
evaluation, so the peaks do not cancel.

**Fix.** Input pair 1.25/0.35 (3.2x less gate), and xa, xb loaded more lightly to keep the
speed at vstart: latch nfets 0.5/0.15, reset nfets and output inverters at minimum width.
vstart + 10 mV resolves in 1.13 ns at ss_hot (0.84 ns before, 1.39 ns with the pair alone
shrunk to 1.5 um); the strobe is 2 ns.

| window_kick (mV, limit 2) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 100 k / 1 pF branch (CI's run of 44de2e7) | 0.167 | 0.110 | 0.253 |
| direct gate, 4/0.35 pair (scratch deck, vlo - 10 mV) | - | 3.23 | 4.48 |
| direct gate, 1.25/0.35 pair (dutydet bench) | 1.231 | 1.044 | 1.468 |

The bench rows are `signoff sim build/r23/dd.toml dutydet --corner C` (schematic; the bench
of signoff/khutap.toml with dcc added to its cells). The scratch rows are the window cases of
the bench alone (vctrl at vlo and vstart +-10 mV, strobes at 4 and 24 ns), run by ngspice in
build/r23/win (`ngspice -b`) under the corner's header from signoff.

| dutydet bench (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| kick_mv | 1.231 | 1.044 | 1.468 |
| window_errors (vlo, vstart +-10 mV) | 0 | 0 | 0 |
| offset_pct | 0.0039 | 0.0430 | 0.0195 |
| ripple_pct | 0.223 | 0.136 | 0.377 |
| vlo_v / vstart_v (ladder) | 0.400 / 1.260 | 0.380 / 1.197 | 0.420 / 1.323 |
| minutes (under load) | 14.9 | 15.0 | 14.6 |

offset_pct and ripple_pct read as in CI's run of 44de2e7. The references now come from the
idle dcc block's own ladder (signoff wants every listed cell instantiated, and dcc_ref lives in
blocks/dcc.spice); its devices make each time point 7x dearer (one window case in the scratch
deck: 28 s with the block, 4 s with dcc_ref alone), which sets the minutes above.

**The loop node now.** vctrl's capacitance in the loop's own netlist (cp, vcdl, interp,
dutydet; pump off, band 1) at 0.5, 0.8 and 1.1 V, 10 kHz to 100 MHz at four points a decade,
against C_loop, a second cp alone (its own capacitor) in the same AC run:

| corner | vctrl_cap_pf | c_loop_pf | vctrl_cap_dev_pct (limit 5) |
|---|---|---|---|
| tt | 3.498..3.537 | 3.423..3.431 | 3.33 |
| ss_hot | 3.914..3.952 | 3.842..3.849 | 2.85 |
| ff_cold | 3.104..3.150 | 3.027..3.036 | 4.05 |

(`signoff sim build/r23/cap.toml cap --corner C`: model_blocks.vctrl_cap() alone from a
command bench with every block, schematic.) At each voltage the node holds within 0.1 % over
the span; the rest is the line's and the interpolator's V-to-I gates, a larger share at
ff_cold where the MIM is low. The 129 ns branch had read 4.83 against 3.93 pF. The model has
lost c_slow and tau_slow: the plant moves vctrl by the cycle's charge over C(vctrl) alone.
The model bench at ss_hot, 800 MHz (`signoff sim signoff/khutap.toml model --corner ss_hot`,
18.3 minutes under load) gives lock_cycles 2040, n_model 126, bw_ratio 0.0162.

**Open.** At ss_cold (ss, 1.71 V, -40 C) vdec stays low at vstart + 10 mV and at 1.44 V with
either pair (scratch deck): the lvt pfet pair has ~0.5 V of Vsg there. The ladder's vstart is
0.70 vdd (1.197 V at 1.71 V).
