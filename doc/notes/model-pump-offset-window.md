# model: the loop settles outside the fine lock window, so the model never locks

**What failed.** On a copy of the project taken at 15:00 (build/work/model/cleancopy), the
model bench at tt ran reset to lock three times and never locked (lock_cycles = inf). At
800 MHz the step response settled 26.6 ps from zero error; at 400 MHz it settled 29.7 ps away.
The lock detector needs qe = 0 and ql = 1, i.e. abs(e) < 15 ps, for 16 reads. Run:
`signoff sim build/work/model/model.toml model --corner tt --at fin_mhz=800` (and 400).
The first tt run (14:08, earlier line) locked at 0.58 V with 6 ps of error, against 4 ps on
the transistor loop.

**Cause.** The pump's charge at zero phase error, read by the bench (pfd into cp, vctrl held,
cycle 24 after start), is +1.1 / +2.5 / +3.5 fC at vctrl 0.5 / 0.8 / 1.1 V, against a gain of
0.13 fC/ps. The reworked line now locks 800 MHz in band 1 near 1.15 V and 400 MHz in band 3
near 1.14 V. There the offset alone is about 25 ps. The pfd's buffers add -2..+5 ps. The
offset is cp-static-offset.md, still open.

**Fix.** In the cp (cp-static-offset.md): cancel the switching charge, or trim it, so the
offset stays under 8 ps over 0.35 V..vstart. The window is hand-set in the model (15 ps, the
plan's lower end) until tapsamp has qe and ql for the bench to measure. A 25 ps window would
still miss these cases.

**Since.** The pump's offset is now under 11 ps (cp-static-offset.md). The window comes from
a tapsamp run at the bench's own corner and rate (model_blocks.window, as benches/tapsamp.sp
reads it): 18.6 / 21.9 ps (early / late) at tt, 21.9 / 24.6 at ss_hot, 16.9 / 17.7 at ff_cold.
The model now locks at five of six; ss_hot at 800 MHz fails for another reason
(model-lock-ss-hot-800.md).
