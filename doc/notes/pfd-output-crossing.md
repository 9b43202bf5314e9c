# pfd: switch pairs broke before they made (pump offset 16..24 ps)

**What failed.** offset_ps (benches/pfdcp.sp) read 24.3 ps at ff_cold, 19.2 at tt and 16.2 at
ss_hot against 8 ps; +2.4 fC a cycle at zero phase, vctrl 0.8 V. The pump alone, driven by ideal
equal pulses, stays within ~7 ps (cp-static-offset.md).

**Cause.** Each switch pair is saturated, so its source node follows its gates: sp sits one
|Vgs| above the lower of up/upb, sn one Vgs below the higher of dn/dnb. Where a pair crosses
near mid-rail, sp rises and sn dips, and the charge comes back through whichever switch is
on next. At ff_cold (dev deck in build/work/pfdcp/dev, vctrl 0.8 V) up and upb crossed together at turn-on but up fell
17 ps ahead of upb at turn-off; dn rose 11 ps ahead of dnb at turn-on but fell 8 ps ahead
at turn-off. Both pairs broke at one edge and made at the other, and both errors gave up
charge.

**Fix.** The up and down flops get their own output inverters (pfd_ffu, pfd_ffd), equal
for q and qb inside each flop. Up flop: 2/3 um, so up and upb fall first and the PMOS
pair makes before it breaks. Down flop: 2/1 um, so dn and dnb rise first. At the switches'
gates dn is high 6 ps longer than upb is low (ff_cold); the net charge is what the bench
reads.

| corner | offset_ps before | after |
|---|---|---|
| ff_cold | 24.3 | 7.6 |
| tt | 19.2 | 5.4 |
| ss_hot | 16.2 | 9.7 |

`signoff sim signoff/khutap.toml pfdcp --corner C --out build/work/pfdcp/f1_C`, schematic.

**Open.** ss_hot is still 9.7 ps, at both ends of the range (+8.1 ps at 0.35 V, +9.7 ps at
1.35 V, where the up source has ~0.2 V of headroom). Skewing the down flop harder helps
ff_cold and costs ss_hot; the down flop's 1 um pull-down is the compromise. Tried and dropped:
weak cross-coupled inverters between w and z (the gain against phase doubled, from a latch
fight in the reset) and L = 0.15 um down switches (within 2 ps).
