# model: loop bandwidth over fin/20 in band 3 at 400 MHz

**What failed.** Model bench, tt, 400 MHz: bw_ratio = 0.053 against 0.05. The worst point is
band 3 at 0.5..0.6 V, with a = 0.28. Run: `signoff sim build/work/model/model.toml model
--corner tt --at fin_mhz=400` on a copy of the project taken at 15:00 (build/work/model/cleancopy).
At 800 MHz the same copy reads 0.024.

**Cause.** Band 3's delay falls from about 3.8 ns at 0.5 V to 3.4 ns at 0.6 V, so K_DL is about
4.5 ns/V there. The plan allows 0.3..2.5 ns/V. The pump gives 127 uA of settled gain
(100 uA, plus a 26 % lagging share from the match loop) into 2.05 pF. The plan's a <= 0.15 at
the largest K_DL therefore does not hold. Band 3 at the foot of its range is where the line
runs 400 MHz.

**Fix (cp).** C_loop from 2 x 22.4 um to 2 x 29 um squares of cap_mim_m3_1: 3.41 pF at tt,
3.83 pF at ss_hot, 3.02 pF at ff_cold (the pump bench's AC). The model now also takes vctrl's
whole capacitance in the loop (the line's and the interpolator's V-to-I gates add ~0.1 pF).
Icp stays at 100 uA, so the offset in ps does not move. The larger C settles the loop ~1.7x
slower; the loop bench's run length follows the model's settling count.

| run (model bench, schematic, `signoff sim signoff/khutap.toml model`) | a_max | bw_ratio |
|---|---|---|
| tt 400 MHz, `--out build/work/loop/M_tt_400` | 0.192 (band 3, 0.5 V) | 0.0340 |
| tt 800 MHz, `--out build/work/loop/M_tt_800` | 0.087 | 0.0145 |
| ss_hot 400 MHz, `--out build/work/loop/m2_ss_hot_400` (19:21 tree) | 0.203 (band 3, 0.35 V) | 0.0364 |
| ss_hot 800 MHz, `--out build/work/loop/m3_ss_hot_800` (19:37 tree) | 0.073 | 0.0120 |
| ff_cold 400 MHz, `--out build/work/loop/m2_ff_cold_400` (19:21 tree) | 0.203 (band 3, 0.5 V) | 0.0363 |
| ff_cold 800 MHz, `--out build/work/loop/m3_ff_cold_800` (19:37 tree) | 0.184 (band 3, 0.5 V) | 0.0324 |

The fault tests/faults/cp_pump_mirror_doubled.patch on a copy reads 0.0806 at tt, 400 MHz
(`--out build/work/loop/F_tt_400` in build/work/loop/faultcopy). At 800 MHz the doubled pump
would read about 0.03, inside the limit, so the fault catches at 400 MHz only.
