# dutydet: window comparator decided the wrong way at low vctrl

**What failed.** benches/dutydet.sp (tt) gave vdec = 0 for vctrl = 0.41 V against vlo = 0.40 V.
A focused check (run folder, win.sp: dutydet alone, vctrl stepped +-20/10/5/2 mV about the
reference, strobe every 20 ns) showed every decision at 0.35, 0.40 and 0.90 V wrong or stuck.

**Cause.** StrongARM kickback. When the comparator evaluates, its input drains swing to the rail
and couple charge into both gates. vctrl sits on the 2 pF loop capacitor, but the reference side is
the transmission-gate mux output, a gate-only node: it jumped ~0.44 V p-p (measured on the node),
far more than the 10-20 mV being compared, so the reference side always lost.

**Fix.** A 1 pF cap_mim_m3_1 (22 x 22 um) on the mux output (dutydet_mux CH). Kick on vref is now
~20 mV p-p and settles before the decision matters; decisions are right to +-5 mV at reference
0.35, 0.40, 0.90, 1.35 and 1.45 V (win.sp, tt; +-2 mV still fails, fine for a window check).
0.5 pF gave +-10 mV only.

**Still open.** The same kick reaches vctrl: the bench prints vctrl_kick_mv (p-p on 2 pF while
the strobe is high; it returns when the comparator resets). If the loop finds it matters,
isolate both inputs during evaluation with strobe-gated transmission gates onto equal hold caps
(4 more MOSFETs), which also makes the kick common-mode.
