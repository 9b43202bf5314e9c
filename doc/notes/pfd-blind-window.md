# pfd: an fb edge soon after a ref edge is lost in the reset (blind window)

**What failed.** The start test in benches/pfdcp.sp puts start between edges, with ref leading fb by 300 ps.
At tt, dn fired first (fb counted first, as required). But the next fb edge came 300 ps after ref k+1 and
fell inside that pair's reset. So the pfd then paired ref k with fb k and pumped up. A line 300 ps long would
have been driven shorter.

**Cause.** From the ref pin edge to the flop being armed again takes, at tt: input buffer and flop ~110 ps
to y, the reset (NOR with a series-PMOS stack, sky130 PMOS |Vt| ~1 V) ~100 ps, then x recharging ~50 ps.
That is ~300-350 ps at tt and ~350-400 ps at ss_hot. Two tries that did not shorten it: a NAND-based reset
(from q, one more stage) and LVT PMOS in the reset stack (more gate load on y). What did help: x recharges
through one PMOS with no stack (the reset NMOS outdrives it when clk is low).

**Fix / status.** The pfd keeps the fb-k / ref-k+1 pairing while the line delay Td is above the blind
window. Measured in 3-cycle runs after start: it holds at Td >= 350 ps at tt and >= 400 ps at ss_hot
(dev decks in the run folder, same circuit as benches/pfdcp.sp). The loop releases from vstart with Td ~0.9 T
(~1.1 ns at 800 MHz), far above this, so the loop is not affected. The bench's start test therefore uses
500 ps. A line shorter than ~0.4 ns, with the pfd running, would be mis-paired. The sequence never runs the
pfd there: the band search runs with the loop open.
