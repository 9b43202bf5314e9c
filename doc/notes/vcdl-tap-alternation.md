# vcdl: tap spacing alternated stage to stage

What failed: stage delays alternated, e.g. 63/112/77/98/85/93 ps at vctrl 1.35 V, and 148/183/161/173 ps
at 0.6 V: spacing error ~25 ps against 12 ps.

Cause: the two rails leave the input stage skewed, and with a cross-coupled pair each stage swaps the skew's
sign (ck_k is driven from ckb_(k-1)), so the skew shows as alternating spacing that decays only by the
cross-couple's strength (~0.5 a stage at 1/4 strength). Two sources: the always-on transmission
gate of the splitter was faster than the inverter on the other rail; ck0 carries the pfd ref and tapsamp
clock buffers (~5 um more gate than a tap's flip-flop) while ckb0 had nothing.

Fix: splitter transmission gate cut to W 0.5/0.5 so its RC matches the inverter's delay; a dummy gate
(3/1.5 um) on ckb0 equal to ck0's extra load; cross-couple raised from 1/4 to 1/2 of a cell. At Td = 1246 ps
(800 MHz, band 1, vctrl 0.718 V, tt, benches/line.sp) the worst spacing error is 7.6 ps, at k = 8 and
k = 1 (ck8 carries the pfd fb buffer instead of a mux input); ss_hot 8.1 ps, ff_cold 11.7 ps. Open: spacing with mismatch (8 samples, as the limit asks) is not yet run.
