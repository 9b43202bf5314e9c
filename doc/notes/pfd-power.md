# pfd: 0.30 mW at 800 MHz against a 0.1 mW budget (open)

**What failed.** benches/pfdcp.sp measures the pfd at 0.32 mW at tt, 800 MHz, zero phase (0.30 mW at
ss_hot). architecture.md gives it 0.1 mW.

**Cause.** 0.1 mW at 1.8 V and 800 MHz allows about 40 fF switched per cycle. The four outputs alone drive
the pump switch gates: 3.36 x 0.35 um, ~10 fF each with overlap, plus 3 fF of route each, ~50 fF. The
switches must be that size to pass 100 uA with < 0.3 V drop at vctrl = 1.25 V and 1.71 V. Add the two
flops (y, z, w, x nodes and the 2/1 output inverters), the input buffers and the reset line, and about
110 fF toggles every cycle.

**Status.** Not fixed in this first cut. Options: raise the pfd budget to ~0.35 mW (the plan
has 2.2 mW of margin). Or run Icp at 50 uA (the plan allows it): that halves the switch gates and saves an
estimated ~0.07 mW (not simulated).
