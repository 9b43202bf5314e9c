# cp: up/down match lost at the ends of the vctrl range at ss_hot

**What failed.** At ss_hot (ss, 1.71 V, 105 C) the first pump missed the 2 % target: -3.0 % at vctrl = 1.25 V
and +1.7 % at 0.35 V (DC sweep in benches/pfdcp.sp, section 1, run with the ss_hot settings). At tt it was
within 1.2 %.

**Cause.** (1) The replica up switch was 0.42 um against 3/8 = 0.375 um, i.e. not exactly 1/8 of the main
switch. At 1.25 V the sources have no headroom left, so the replica's source ran less starved than the main
one. (2) At 0.35 V the sinks (2 x 0.5 um units) needed more gate voltage than the OTA could give: vbn is
limited to about vctrl plus one LVT Vsg. vrep sat 52 mV above vctrl.

**Fix.** Main up switches are 3.36 um, so the 0.42 um replica is exactly 1/8. The sink, replica sink and vbn
diode units are 4 x 0.5 um (a lower Vdsat). The worst mismatch over 0.35..1.25 V is now 0.58 % at ss_hot and
0.12 % at tt.
