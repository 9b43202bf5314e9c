# flow: the logic takes 1.49 mW at tt against a 0.4 mW budget (open)

**What failed.** The routed khutap_ctl reads 1.49 mW at tt with clk_ctl at 100 MHz, against
the architecture's 0.4 mW. Run: `signoff sim build/flow_power/flow.toml flow --out
build/flow_power/sim2`, which runs `python3 flow/run.py`: ORFS on sky130hd (slow and fast), then
OpenSTA (`sta`) on the routed netlist 6_final.v, its RCX parasitics 6_final.spef and 6_final.sdc
with the tt Liberty (tt_025C_1v80), report_power.

| figure | activity | mW |
|---|---|---|
| power_mw (tt) | data inputs 0.02 a cycle, wen at duty 0.01, rst_n still | 1.488 |
| power_tt_default_mw (tt) | OpenSTA's default: 0.1 at duty 0.5 on every input | 2.325 |
| power_tt_still_mw (tt) | every data input still: the clock alone | 1.181 |
| power_slow_mw (ss_100C_1v60) | the flow's report, default | 1.810 |
| power_fast_mw (ff_n40C_1v95) | the flow's report, default | 2.670 |

Slack rows in the same run: setup 0.7916 ns, hold 0.1066 ns, 0 violations; the flow took 7.3
minutes on 2 cores (the bench 7.4).

**Activity.** ddec and vdec answer a strobe (one in SP = 20 cycles); q, qe, ql hold in lock;
the bus writes at training only. 0.02 is one change in 50 cycles. wen is a one-cycle pulse: at
the default duty 0.5 the registers load wdata every other cycle, which alone added 0.32 mW.
The rest of the data activity is OpenSTA's propagation through the counters, not a simulation.
A copy of the routed result (sim1, the same figures as sim2), `python3 flow/run.py --read-only
--work build/flow_power/sens --activity A`:

| A | 0.01 | 0.02 | 0.05 | 0.1 |
|---|---|---|---|---|
| power_mw | 1.443 | 1.488 | 1.632 | 1.865 |

**Where it goes** (tt, power_mw's run; report_power groups and its instance table):

| part | mW |
|---|---|
| clock tree (12 clkbuf_4) | 0.313 |
| flops' clock pins (Sequential, inputs still) | 0.867 |
| flops' data (Sequential, the rest) | 0.100 |
| combinational | 0.208 |

| flop group | flops | clock pins, mW | moves |
|---|---|---|---|
| u_sar | 46 | 0.187 | code on rd; edge counters every cycle |
| top: timer, st_cnt, state, pol, t, bt, s, strobes | 46 | 0.186 | codes on a step |
| u_vote | 36 | 0.146 | every cycle |
| u_regs | 31 | 0.126 | on wen, reject |
| u_sync | 24 | 0.097 | every cycle |
| u_lock | 20 | 0.081 | every cycle |
| u_band | 11 | 0.045 | in BAND only |

A dfrtp_1's clock pin takes 41 fJ a cycle at tt (Liberty), 4.05 uW at 100 MHz: the 214 flops'
clock pins alone are 2.2x the budget.

**Fix in the flow.** The stock CTS built 25 clkbuf_16 and 21 dummy loads (5 bufinv_16) for 214
sinks: 0.947 mW of 2.124 at tt. CTS_ARGS in flow/config.mk: clkbuf_4 only, up to 30 sinks a
leaf within 100 um, no dummy loads. No hold repair was needed at CTS.

| clock tree | cells | tt set, mW | tree, mW | setup ns | hold ns | minutes |
|---|---|---|---|---|---|---|
| stock (`python3 flow/run.py --work build/flow_power/orfs0`, then `--read-only`) | 46 | 2.124 | 0.947 | 0.754 | 0.107 | 7.9 |
| CTS_ARGS (sim2) | 12 | 1.488 | 0.313 | 0.792 | 0.107 | 7.3 |

**Status: open; the rest needs rtl/.** For the RTL's owner, two changes:
- Clock gating (sky130_fd_sc_hd__dlclkp_1, 26 fJ a cycle on its own clock pin): u_regs on wen
  or reject, u_band outside BAND, pol, t, bt, s on a code change, u_sar's code and history on rd
  (its edge counters stay free). From the clock-pin column: about 0.36 mW saved, 1.1 mW left.
  An estimate from the table, not a tool run.
- A slower clk_ctl in TRACK, or throughout. OpenSTA on the same routed netlist, only the SDC's
  period changed (`python3 flow/run.py --read-only --work build/flow_power/slow4`, and slow8):
  0.372 mW at 25 MHz (rx/32 at 800 MHz), 0.186 mW at 12.5 MHz (rx/64), same activity a cycle.
  The waits counted in cycles (SP, PRESET_WAIT, MIN_WAIT, BAND_SETTLE) shrink with it; the reads
  (8 a vote, 16 for lock) last longer.

Gating alone does not reach 0.4 mW: u_vote, u_sync, u_lock and the counters run every cycle
(0.49 mW of clock pins). With the logic at 1.49 mW the plan's 7.6 mW becomes 8.7 mW, over the
specification's 8 mW.

**Method notes.** 6_final.v leaves out the physical cells: two antenna diodes named in the SPEF
are skipped (OpenSTA warning 1648) and tap and decap leakage is not counted. The same script
with the ff Liberty reads 2.706 mW against the flow's own 2.670 at fast (1.3 %). Nine drivers
are unannotated, all dangling outputs; without the SPEF all 1176 are, and run.py fails above
5 % of the cells. A gate-level VCD of the logic bench (read_vcd) would replace the vectorless
data figure.
