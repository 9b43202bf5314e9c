# dutydet: the window's reference did not settle between reads

**What failed.** `signoff sim signoff/khutap.toml loop --corner ss_hot` on 10bbf0c (the line with
its drawn loads): the settling run settled (spe_ps 0.29, vctrl 1.034 V, inside vlo 0.380..vstart
1.197 V), but the logic never raised its lock flag (logic_locked 0, locked 0). The window
comparator's vdec read 1 at every read from cycle 105, at wsel = 1 too: vctrl "above vstart".
The line with its drawn wiring locks at ss_hot at 1.03 V, 0.16 V under vstart; the first sizes
locked there at 0.75 V.

**Cause.** The mux on the window's reference side switches a 1 pF MIM hold cap between vlo and
vstart at every read, and the ladder behind it is ~20 kohm: the hold cap reached only 1.051 V of
vstart's 1.197 V in the 50 ns from wsel's change to the next strobe, and each switch dragged the
ladder's vstart node itself (1.102 V read on the ladder at ss_hot). The comparator alone, with wsel
held, reads right at every vctrl from 0.75 to 1.25 V. dutydet's own bench holds wsel through each
case, so it did not see this.

Runs: a deck of dutydet and dcc_ref alone, vctrl held, wsel alternating every 80 ns, strobe 50 ns
after each change (build/runs_top/win, schematic):

| hold cap | corner | vref at wsel = 1 (vstart) | vref at wsel = 0 (vlo) | reads at ref +-20 mV | kick on vref |
|---|---|---|---|---|---|
| 1 pF (22 x 22) | ss_hot | 1.051 (1.102) | 0.455 (0.448) | vstart - 20 mV read "above" | |
| 1 pF | tt | 1.135 (1.170) | 0.465 (0.460) | vstart - 20 mV read "above" | |
| 1 pF | ff_cold | 1.212 (1.237) | 0.479 (0.476) | right | |
| 0.24 pF (11 x 11) | ss_hot | 1.194 (1.195) | 0.380 (0.380) | right | 6.2 mV |
| 0.24 pF | tt | 1.258 (1.259) | 0.400 (0.400) | right | |
| 0.24 pF | ff_cold | 1.322 (1.322) | 0.420 (0.420) | right | 6.0 mV |

At +-5 mV the 0.24 pF hold reads right but for vstart + 5 mV at ff_cold (read "below"), inside its
6 mV kick; 0.45 pF (15 x 15) read vstart - 5 mV wrong at ss_hot and ff_cold.

**Fix.** The hold cap is 0.24 pF (xschem/dutydet_mux.sch): it recharges from the ladder within a
read and still holds the StrongARM's kick to 6 mV.
