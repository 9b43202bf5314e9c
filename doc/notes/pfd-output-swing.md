# pfd: outputs did not swing in the reset pulse (net charge -8.5 fC at zero phase)

**What failed.** In the first pfd and cp, run together at tt with vctrl held at 0.8 V (benches/pfdcp.sp), the
charge per cycle at zero phase error was -8.5 fC. That is 85 ps of static phase error. upb and dnb came from
the flop's dynamic node y through an always-on pass gate. In a 150 ps pulse they only got down to 0.26 V and
up to 1.66 V, so the PMOS up switch (|Vt| ~1 V, source at ~1.5 V) was barely on.

**Cause.** y is a dynamic node driven by minimum devices. It was loaded by the reset gate, the q inverter
and, through the pass gate, by a 4 um pump switch gate and 3 fF of route. The pass gate's output only
swings as far as y does. A second try, with q taken from a pass gate off a buffered node z and qb from an
inverter, made up/dn lead upb/dnb by ~25 ps. Both switch pairs then broke before they made, and the current
sources' drain nodes (sp, sn; ~40 fF) stored and released the charge: +6.5 fC.

**Fix.** q = not(pass(y)) and qb = not(not(y)) (now pfd_ffu and pfd_ffd). The two final inverters are equal, so both outputs
swing fully and cross within 5..16 ps. The up switches are LVT PMOS (|Vt| ~0.5 V), and the down switches
have the same gate size (3.36 x 0.35 um), so dn and upb see equal loads. That removed the -8.5 fC. What is
left, +2.3 fC at zero phase at both corners, is in cp-static-offset.md.
