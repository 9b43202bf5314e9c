# model: no lock at ss_hot, 800 MHz, after the trim

**What failed.** Model bench, ss_hot, 800 MHz: lock_cycles = inf. The fine window is now read
at the corner (tapsamp, 21.9 ps early and 24.6 ps late), and the settled error lies inside it.
Run: `signoff sim signoff/khutap.toml model --corner ss_hot --at fin_mhz=800 --out
build/work/loop/m3_ss_hot_800`.

**Cause.** The model's trim ends at pol 0, code 154. It slims ck0 to 270 ps, because the model
reads ckout 351 ps wider than ck8 (out_dw, the grid's median). At the lock point the line's
stage delay is 156 ps, and the model loses a phase under 1.8..2.0 stage delays (k_loss). So
ck8 dies on the way to lock, the pfd gets no fb, and each of the three tries fails. The
widening is in the blocks, not in the reading. At the lock point (band 0, 0.75 V, Td 1257 ps,
50 % in, code 0) the same deck gives ck8 706 ps high and ckout 1038 ps high, settled after
~10 cycles (build/work/loop/locktest). The loop bench's calibration at the same corner gives
42.5 % at ckout for 40 % in. So ckout's width does not follow ck8's width by a fixed offset.

**Fix.** Not made here. It lies in the duty chain: interp and obuf at ss_hot, the dcc's pol
step (khutap:spec:duty_trimmed). One linear out_dw cannot model it. A model of ckout against
ck0's width, read at lock over the trim's range, would be next.
