# cp: the shared replica/dump node gives the pump a memory of phase error (open)

**What failed.** The dump switches feed the replica node vrep, as the plan describes. With a steady +50 ps
phase error (tt, vctrl held at 0.8 V; dev deck built from benches/pfdcp.sp), the charge per cycle grows from
6.3 fC to 8.9 fC over ~4 cycles. The settled gain is ~0.17 fC/ps, 1.7 x Icp. The bench's first charge read
(cycle 5 after start) was therefore not settled; it now reads cycle 18.

**Cause.** If up and down are on for different times, the dump node takes the difference every cycle. The
match OTA holds that node at vctrl by trimming the down bias vbn. So the down current, which also flows
into vctrl, moves with the phase error a few cycles late. At zero error (lock) the widths are equal, and
the match is as measured (0.12 % tt, 0.58 % ss_hot, DC).

**Tried: a separate dump node** held at vctrl by a unity-gain 5T follower (LVT pair, 12.5 uA tail, 0.5 pF;
5 more MOSFETs, +22 uW). vbn then stayed put (0.715..0.720 V at +50 ps). But the follower slews and has a
finite output resistance: vdump settled ~70 mV below vctrl, and the charge sharing at sp/sn moved the net
charge at zero phase to +2.15 fC at tt (-24 ps of static error, against +0.35 fC without it). Reverted.

**Status.** The pump's gain against phase error is Icp plus a lagging term (~0.7 Icp,
~3-4 cycle time constant) that comes from the match loop. The loop's first-order plan (a <= 0.15) should
be checked with this term in the model (not analysed here). A proper fix is a
rail-to-rail buffer strong enough to hold the dump node within a few mV (more devices and current than the
budget here), or a slower match loop (a bigger C_rep), which moves the term below the loop bandwidth.
