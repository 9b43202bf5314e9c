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

**Second fix.** The same kick reached vctrl: 5.4 mV on 2 pF at tt, against 2 mV. vctrl now
reaches the comparator through ~100 kohm (res_high_po 0.35 x 100 um) onto its own 1 pF
(vci): the kick lands on vci and on vref alike (common-mode) and returns when the
comparator resets, long before it leaks through 100 kohm (100 ns). Kick on vctrl, on the
pump's C_loop, with the pump idle: 0.27 / 0.18 / 0.41 mV at tt / ss_hot / ff_cold; decisions
right at vlo +-10 mV and vstart +-10 mV (`signoff sim signoff/khutap.toml dutydet --corner C`,
schematic).

**Superseded (R23).** The 100 k / 1 pF branch on vctrl set the loop's tail; vctrl now drives a
smaller input pair directly (dutydet-window-direct-gate.md).
