# dcc: the delay paths distort the pulse, so code 0 is far from the input duty (open)

**Failed.** benches/dcc_trim.sp at tt, 800 MHz, with 499 ps high input (39.9 %):
- First version (section 1 inverting, section 2 not): the out high pulse at code 0 was 186 ps at
  pol = 0 and 359 ps at pol = 1. The paths shrank the pulse, and AND and OR split by 173 ps.
  At pol = 0 the pulse was gone from code ~63 on. At pol = 1, codes 125..127 also collapsed
  (280, 264 and 257 ps, where the widening should continue).
- Second version (both sections non-inverting, direct gate through a matched 7-switch dummy, 0.2 pF on
  both follower gates): the pulse at code 0 was 729 ps at pol = 0 and 886 ps at pol = 1
  (quick deck, 4 codes). A probe of the two path outputs at code 0 showed the two paths match to
  0.1 ps: rising 549 ps after ck, falling 858 ps after ck. The paths themselves stretch the high
  pulse by ~309 ps, and the AND/OR split (157 ps) comes from the slow, stretched edges meeting the
  majority gate's two trip points.

**Cause.** In a section, the in-rise edge passes a1 fall, a2 rise, the qb pull-down and the output
inverter. The in-fall edge passes the slow lvt-PMOS rise of a1, the q pull-down, the qb pull-up
and the output inverter. The two edges cross different device types at different vr-dependent
strengths, so the section has a large, vr-dependent pulse-width error.

**Fix (not yet made).** Drive the two shifter pull-downs from equal-depth chains of in and its
full-swing complement, so both edges reach the output by the same kind of transition (a chain
pull-down, then the shifter). That costs 4 more MOSFETs a section (the block is at 345 of 350).
Alternatively use one section a path and take each output edge from the falling shifter node.
Then recheck the AND/OR split at code 0, which is the no-dead-zone figure.

**Second cut.** No shifters: both edges pass the same starved stages (even count, lvt PMOS
switches so slow ramps delay rise and fall alike), then two plain inverters. Path width change at
code 0: -11 ps at tt. The remaining AND/OR split came from the majority gate: dcc-maj-split.md.

**Superseded.** The third cut (blocks/dcc.spice) is the specification's form: the chains carry the wide
phase on native-follower supplies, with level restorers; see dcc-pol-gate-offset.md,
dcc-domain-monotonic.md and dcc-reference-tracking.md.
