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

**Fix (cp and vcdl, not made).** Either a larger C_loop (a scales as 1/C, and the static offset
in ps does not change), or less line gain at the low end of the slow bands (more floor current
in the V-to-I). Halving Icp would also halve a, but it would double the pump offset in ps
(model-pump-offset-window.md).
