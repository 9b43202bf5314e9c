# cp: +2.3 fC a cycle at zero phase error

**What fails.** benches/pfdcp.sp reads the net charge into vctrl (held at 0.8 V) at cycle 18 after start.
At zero phase error it is +2.27 fC at tt and +2.26 fC at ss_hot. Against the measured gain near lock
(0.12..0.13 fC/ps) the loop would settle with fb about 17..18 ps early: a static phase error of ~18 ps,
against 13 ps budgeted for pump and pfd at ss_hot. An earlier read at cycle 6 showed +0.35 / -1.34 fC; that
read was not settled (cp-dump-memory.md).

**What it is not.** It is not the DC match: 0.12 % at tt and 0.58 % at ss_hot, i.e. < 0.1 fC in a 200 ps
overlap. It is not mainly the match OTA's offset either: moving vrep 13 mV further from vctrl (longer OTA
loads) changed it by only 0.35 fC. The dn pulse is 15..21 ps wider than up (common reset, unequal P/N gate
loading at mid-rail), which by itself would give about -1.5..-2 fC. So about +4 fC comes from switching:
charge sharing at the source nodes sp/sn and gate feedthrough of the four switches, followed by the match
loop's averaging at the dump node.

**Next steps (not done).** Split the charge by source in a bench: pump alone, driven by ideal aligned pulses
of equal width. Then equalize the P and N switch thresholds against the gate swing (e.g. half-swing
switch drive), or add dummy half-size switches to cancel the feedthrough. A trim by skewing upb against dn
is possible, but would be corner-fitted.

**Measured on the block bench (benches/pfdcp.sp, pfd and cp, vctrl held at 0.35, 0.8 and
1.35 V, charge at -10 and +10 ps, zero interpolated).** Offset -8.9 / -19.8 / -24.3 ps at
ff_cold, +0.1 / -16.2 / -6.0 ps at ss_hot (0.35 / 0.8 / 1.35 V), -4.1 / -17.4 / -19.2 ps
at tt: fb must come 16..24 ps early to zero the charge.

**Where it comes from (run folder, same cells).** The pump alone, driven by ideal equal
pulses (40, 80 or 120 ps edges) gives -1.0..+0.8 fC at zero phase, i.e. within ~7 ps; with the
pfd's own 50 % timings (up 163 ps, upb 182 ps, dn 179 ps, dnb 171 ps and their skews at tt)
but ideal 40 ps edges, +0.2..-0.7 fC. With the real pfd outputs, +2.4 fC at 0.8 V. So most of
the offset is in the shape of the pfd's output edges against the switch thresholds, not in
the pump's DC match or switch charge. The pfd is not this block's; its output stage is the
place to fix it.

**Status.** Fixed in the pfd's output inverters (pfd-output-crossing.md): offset_ps 7.6 / 5.4 /
9.7 ps at ff_cold / tt / ss_hot (was 24.3 / 19.2 / 16.2). ss_hot stays open.
