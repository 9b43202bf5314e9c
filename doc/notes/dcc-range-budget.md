# dcc: second cut short of s = 400 ps at tt, and code 0 off-centre away from tt (open)

**Failed.** benches/dcc_trim.sp (800 MHz, 40 %, staircase of 24 codes a pol), ladder span
0.722..0.489 vdd, six starved stages a path, 349 MOSFETs:
- tt (evenly spaced in 1/(tap - Vgs)): s(127) = 283 / 235 ps (pol 0 / 1), target 400; largest
  measured one-code step 8.5 ps; monotonic; code 0 out - in = +4.8 / -5.1 ps.
- ff_cold, same string: s(127) = 350 / 323 ps (spec >= 325), step 7.4 ps; code 0 +24.6 / +27.3 ps;
  a 1 ps dip at pol 1 codes 1-3 (mono flag 0).
- Re-spaced string (equal tt steps from the measured s(code)), as committed: tt s(127) = 283 / 235 ps,
  largest measured step 6.8 ps, monotonic, code 0 +4.8 / -5.1 ps, 0.47 mW.
  ss_hot: s(127) = 234 / 120 ps, largest measured step 9.8 ps (spec 7.5), a 0.9 ps dip at pol 1
  code 1, code 0 -27 / -58 ps. The pol 1 range at ss_hot is what the pulse loss costs.

**Cause.** (1) Range: each starved stage gives at most ~60 ps of s at 800 MHz between its
current-independent floor and the point where the 500 ps pulse is lost (dcc-chain-isi.md); six
stages are all the 350-device budget allows after the 254-switch tree. pol 1 loses most, since the
replica's short pulse ends early. (2) Code 0: the path's rise/fall balance (lvt PMOS switch against
a regular NMOS, restorer trip) and the majority gate's setting balance both move with corner;
they are set at tt only.

**Fix (not yet made), candidates.** (a) More stages: free devices by giving the replica and direct
paths one shared mirror half (the NMOS diode), or a 6-bit tree plus a 1-bit fine step, or take the
range at 400 MHz only (pulses 1 ns: the ISI limit doubles; s_max >= 325 ps is a 400 MHz figure).
(b) Code 0 across corners: make the first restorer inverter's trip follow the chain's (a starved
restorer on the same vbp/vbn), then trim the maj P/N at ss_hot and ff_cold as well as tt.

**Superseded.** The third cut (blocks/dcc.spice) is the specification's form: the chains carry the wide
phase on native-follower supplies, with level restorers; see dcc-pol-gate-offset.md,
dcc-domain-monotonic.md and dcc-reference-tracking.md.
