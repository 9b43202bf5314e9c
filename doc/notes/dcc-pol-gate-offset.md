# dcc: the pol gates set the width at code 0, not the chains

**Failed.** Third cut, first netlist (exploration decks in build/work/dcc/n, 800 MHz, code 0):
front and back inversions were static XORs (AOI22 on both inputs and their complements). At
ss_hot the front XOR at pol = 0 passed a 750 ps high phase as 710 ps; out - in was -58 ps at pol 0
against -3 ps at pol 1. A later cut with plain inverters of P/N 2 gave +6.6 / -12 ps at ss_hot and
-10.5 / +9 ps at ff_cold: at ff_cold the pol 1 code 0 point sat above the pol 0 one, a 20 ps gap
(dead zone) at the pol boundary.

**Cause.** A width error is the rise/fall difference of every gate an edge crosses. The XOR's
pol 0 path crossed its internal inverter and a two-high PMOS stack (24 ps slow rise at ss_hot);
the pol 1 path did not. The chains themselves were even (each edge crosses each domain and
restorer once up and once down), so the gates' few ps each were the whole offset.

**Fix.** Transmission-gate muxes on both sides: x = pol ? not in : in and out = pol ? yn : not yn,
the two inversions one gate (dcc_pinv, P/N 3) each, the AND a NAND whose PMOS pair matches its
NMOS stack, full-swing inverters (dcc_binv) at both ends of each chain half so a half's input
edge is the same at pol 0 and pol 1. Code 0 then read -9.8 / -7.2 ps (pol 0 / 1) at ss_hot and
-12.6 / -1.7 ps at ff_cold on that deck; the bench's s0 figures are the current ones.
