# dcc: the mirror majority gate splits AND and OR at code 0

**Failed.** With the starved chains in place (both paths identical at code 0, dn and rn matched to
0.1 ps), benches at tt, 800 MHz, 40 % input still gave an out high pulse of 403 ps at pol = 0 and
542 ps at pol = 1 against 489 ps in (a 139 ps split). A bench of the gate alone, both inputs from one
50 ps-edge driver, gave 127 ps.

**Cause.** In the mirror majority gate the a-b series branch serves both settings; the c branch
only adds drive, to the pull-up at c = 0 (AND) and to the pull-down at c = 1 (OR). With a and b
switching together the gate is a strong-up/weak-down NAND at pol 0 and the reverse at pol 1: its
trip point and its two delays move in opposite directions, so the pulse shrinks at one pol and grows
at the other. Sizing cannot fix it: balancing one setting unbalances the other (Sn = Sp + Cp and
Sp = Sn + Cn cannot both hold).

**Fix.** dcc_maj is now a c-switched NAND/NOR (same function, y = not MAJ(a,b,c), 14 MOSFETs with
its own c complement): a c-bar-gated 3-stack NMOS with an a||b PMOS pair for AND, a c-gated a||b
NMOS pair with a 3-stack PMOS for OR. No branch is shared, so each setting is balanced on its own
(stacks 2.2/7 um, pairs 0.84/2.6 um). Gate alone: 5 ps split at tt, ss_hot and ff_cold. In the
block at tt: code 0 out - in = +4.8 / -4.6 ps (pol 0 / 1) at 40 % and +8.8 / +4.4 ps at 60 %.
Left open: off tt the offset moves with the path (see dcc-range-budget.md).

**Superseded.** The third cut (blocks/dcc.spice) is the specification's form: the chains carry the wide
phase on native-follower supplies, with level restorers; see dcc-pol-gate-offset.md,
dcc-domain-monotonic.md and dcc-reference-tracking.md.
