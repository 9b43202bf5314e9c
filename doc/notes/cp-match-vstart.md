# cp: up/down match lost between vtest and vstart at ss_hot (open)

**What fails.** The match target now runs to vstart (1.35 V) at 1.71 V. benches/pfdcp.sp (DC,
cpA/cpB): worst mismatch 3.7 % at ss_hot, all of it above 1.25 V (-1.25 % at 1.30 V, -3.7 % at
1.35 V; I_up 80 uA, I_dn 83 uA there); 0.52 % at tt, 0.28 % at ff_cold
(`signoff sim signoff/khutap.toml pfdcp --corner C`, schematic).

**Cause.** Two, found in the run folder (build/work/small/dev, DC decks on the same cells):
- The amplifier drives vbn into the vbn diode, whose gm is ~4x its own: loop gain at vbn
  below one. To move vbn the 13 mV the top of the range needs, vrep settles 69 mV below vctrl,
  and there the up sources are in triode, so the replica runs at another current than the
  main branch.
- The replica switches are single 0.42 um devices against 3.36 um main switches: a narrow-width
  Vt shift. With vrep held within 2 mV of vctrl (diode removed, vbn driven by the amplifier
  alone) the mismatch is still +3.1 % at 1.35 V.

**Tried.** Main switches as 8 fingers of 0.42 um and the diode removed: 1.49 / 0.48 / 0.25 %
at ss_hot / tt / ff_cold (DC). But vbn and vrep then both integrate and the match loop
oscillates (vrep 1.17..1.56 V at 1.35 V, tt). A complementary NMOS pair in the amplifier
did not help (3.6 %), nor a half-strength diode with a doubled tail (the amplifier's own
offset grew to 31..150 mV). Not built.

**Open.** Finger-matched switches plus a match amplifier with real gain and a
compensated second pole (a zero on the vrep capacitor, or a slow vbn with vrep fast).
