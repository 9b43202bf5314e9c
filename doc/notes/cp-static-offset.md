# cp: +2.3 fC a cycle at zero phase error (open)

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
