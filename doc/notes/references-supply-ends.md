# References at both supply ends (R25)

dcc_ref is one res_high_po string, W 1.41 um, 100 k, 18 uA at 1.8 V. Its taps are fractions of
vdd, so the lock window (vlo..vstart) moves with the supply. vstart is now 0.700 vdd, so it
stays under 1.35 V at 1.89 V. vlo stays at 0.222 vdd, above 0.35 V at 1.71 V. vtest keeps its
5.6 k step (0.056 vdd, ~0.1 V) under vstart.

**What failed.** The old ratios put vstart at 0.750 vdd: 1.418 V at 1.89 V, past the
specification's 1.35 V. The benches did not see this because they used 1.8 V values: the line
bench held vtest at 1.25 V, and the pump bench drove vstart at 1.35 V.

**Fix.** XV0 and XV2 were resized; XV1, XV3, the total resistance and the total length
(429.6 um) stay as they were. The line bench and the pump bench now take vlo, vtest and vstart
from the ladder at the corner's vdd.

| resistor | before | after | sets |
|---|---|---|---|
| XV0 | L 107.39, 25.0 k | L 129.12, 30.1 k | vstart 0.750 -> 0.700 vdd |
| XV1 | L 23.10, 5.6 k | same | vstart - vtest 0.056 vdd |
| XV2 | L 203.8, 47.2 k | L 182.07, 42.3 k | vtest 0.694 -> 0.644 vdd |
| XV3 | L 95.31, 22.3 k | same | vlo 0.222 vdd |

Mismatch is small against the margins. By hand, from the kit's coefficients (body
2.06 %/sqrt(W L um2), head 6.3 %/sqrt(W)), vstart moves ~0.8 mV and vlo ~0.6 mV (1 sigma). The
margins are 27 mV (vstart) and 30 mV (vlo).

**Levels read from the ladder** (schematic; the line bench and the pump bench print the same
values at each corner):

| corner (vdd) | vlo | vtest | vstart |
|---|---|---|---|
| ss_hot (1.71 V) | 0.3799 | 1.1015 | 1.1970 |
| tt (1.80 V) | 0.3999 | 1.1593 | 1.2600 |
| ff_cold (1.89 V) | 0.4199 | 1.2171 | 1.3230 |

Limits: vlo >= 0.35 V at 1.71 V; vstart <= 1.35 V at 1.89 V.

**Line bench** (`signoff sim build/r25/k.toml line --corner C --samples 0`: signoff/khutap.toml
with dcc in the cell list of the line and pfdcp benches; schematic):

| | ss_hot | tt | ff_cold |
|---|---|---|---|
| band 0 at vtest, before (1.25 V held), ps | 1090.9 | - | - |
| band 0 at vtest, ladder, ps | 1113.8 | 859.7 | 676.8 |
| band 0 at vstart, ps | 1098.7 | 847.8 | 658.3 |
| kept band | 0 | 1 | 2 |
| kept band, vtest to vstart, ps (sequence: >= 30) | 15.1 | 21.6 | 16.9 |
| min_delay_ps (<= 1190) | 1092.3 | 844 | 666.5 |
| max_delay_ps (>= 2625) | 5423.2 | 4235.5 | 3076.8 |
| overlap_pct (>= 10) | 52.7 | 63.1 | 67.5 |
| spacing_err_ps, no mismatch (<= 12) | 1.04 | 2.46 | 3.50 |
| pass_vmin_b3_400 / b2_800, V (<= 0.35) | 0.35 / 0.35 | 0.35 / 0.35 | 0.35 / 0.35 |
| pass_vmin_b3_800, V (<= 0.35, open) | 1.101 | 1.159 | 0.35 |
| drift_pct (<= 1, open) | 2.27 | 1.22 | 0.64 |

The "before" ss_hot figures come from `signoff sim signoff/khutap.toml line --corner ss_hot
--samples 0` on the tree before this change. In that run min_delay was 1089.1 ps. Two of the
twenty fixed points moved by 3..4 ps (band 0 and band 2 at 1.35 V, 400 MHz, 50 ps steps). The
other 18 points read the same. pass_vmin_b3_800 now reads the ladder's vtest, the lowest level
at which band 3 still passes, in place of 1.25 V. drift and the lock point are interpolated
between the two runs that bracket Td = T. At ss_hot, the bracket is 0.84 V against the 0.35 V
range end, so a new guess point moves them (drift 1.95 -> 2.27 %).

**Pump bench over 0.35 V..vstart** (`signoff sim build/r25/k.toml pfdcp --corner C`,
schematic). Before, the bench ran at 1.35 V:

| | ss_hot | tt | ff_cold |
|---|---|---|---|
| mismatch_pct (<= 2), before at 1.35 V | 3.73 | 0.52 | 0.28 |
| mismatch_pct, to vstart | 0.416 | 0.123 | 0.280 |
| offset_ps (<= 8), before | 9.74 | 5.35 | 7.59 |
| offset_ps, to vstart | 8.08 | 6.21 | 8.24 |
| reset_pulse_ps (<= 250) | 230.2 | 181.5 | 141.3 |

Offset by vctrl (0.35 V / 0.8 V / vstart), ps: ss_hot +8.08 / -3.41 / -2.98, tt +4.43 / -5.35 /
-6.21, ff_cold +1.76 / -7.56 / -8.24. pump_match is met at every corner, because at ss_hot the
3.7 % sat above 1.25 V. pump_offset stays open: 8.08 ps at ss_hot (0.35 V, as before) and now
8.24 ps at ff_cold (vstart 1.323 V; the old 1.35 V point read less). Both belong to the cp and
the pfd, not to the references.

The seven legs reproduce the old deck's charges within 0.001 fC at 0.35 V and 0.8 V. The reset
pulse agrees within 0.003 ps (ss_hot).

**Open.** The release step from vtest to vstart in the kept band is 15.1 / 21.6 / 16.9 ps at
ss_hot / tt / ff_cold. The sequence asks for 30 ps. Near the top of its range the line is flat:
band 0 at ss_hot reads 1114 ps at 1.10 V, 1099 ps at 1.20 V and 1079 ps at 1.35 V. With vstart
held at 1.197 V, 30 ps needs vtest near 1.05 V at 1.71 V, which is a 0.15 V gap. The other way
is more line gain near the top.
