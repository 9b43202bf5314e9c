* tapsamp: eight rising-edge TSPC samplers of ck1..ck8 on ck0 (clk), then a static rank, so q1..q8 are settled, full-swing levels.
.include ../build/xschem/tapsamp_clkbuf.spice
.include ../build/xschem/tapsamp_smp.spice
.include ../build/xschem/tapsamp_sff.spice
.include ../build/xschem/tapsamp_ibuf.spice
.include ../build/xschem/tapsamp_drv.spice
.include ../build/xschem/tapsamp_arb.spice
.include ../build/xschem/tapsamp_hold.spice
.subckt tapsamp clk ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 q1 q2 q3 q4 q5 q6 q7 q8 qe ql vdd vss
* clock: ck0 sees one small inverter (clkb, which also freezes the rank-1 x pull-downs); its buffer drives rank 1 (clki has clk's polarity), and
* clk2 = not clki clocks rank 2 on clki's falling edge, half a cycle after rank 1 has settled; clk2b = not clk2
xclk clk clkb clki clk2 clk2b vdd vss tapsamp_clkbuf
* rank 1: samples tap k on clk's rising edge; nk = not ck_k, held while clk is low
xs1 ck1 clki clkb n1 vdd vss tapsamp_smp
xs2 ck2 clki clkb n2 vdd vss tapsamp_smp
xs3 ck3 clki clkb n3 vdd vss tapsamp_smp
xs4 ck4 clki clkb n4 vdd vss tapsamp_smp
xs5 ck5 clki clkb n5 vdd vss tapsamp_smp
xs6 ck6 clki clkb n6 vdd vss tapsamp_smp
xs7 ck7 clki clkb n7 vdd vss tapsamp_smp
xs8 ck8 clki clkb n8 vdd vss tapsamp_smp
* rank 2: static, samples nk on clki's falling edge, while rank 1 holds it; qk = tap k as sampled, never floating
xr1 n1 clk2 clk2b q1 vdd vss tapsamp_sff
xr2 n2 clk2 clk2b q2 vdd vss tapsamp_sff
xr3 n3 clk2 clk2b q3 vdd vss tapsamp_sff
xr4 n4 clk2 clk2b q4 vdd vss tapsamp_sff
xr5 n5 clk2 clk2b q5 vdd vss tapsamp_sff
xr6 n6 clk2 clk2b q6 vdd vss tapsamp_sff
xr7 n7 clk2 clk2b q7 vdd vss tapsamp_sff
xr8 n8 clk2 clk2b q8 vdd vss tapsamp_sff
* lock window: qe = 1 when ck8 rises before ck0 - ~20 ps, ql = 1 when before ck0 + ~20 ps.
* An arbiter each; the slow path's delay is mostly a res_high_po (+-15 % over the corners,
* where a gate delay spreads 1.7x).
xwa  clk a0 vdd vss tapsamp_ibuf                            $ the window's only load on ck0
xwb  ck8 a8 vdd vss tapsamp_ibuf                            $ and on ck8: 1.6 fF each over a full edge (tt)
xwec a0 ec vdd vss tapsamp_drv
xwld a8 ld vdd vss tapsamp_drv
XRe  a8 edi vss sky130_fd_pr__res_high_po W=0.35 L=4.8      $ ~5 k: E data path, ck8 later by ~20 ps
XRl  a0 lci vss sky130_fd_pr__res_high_po W=0.35 L=3.2      $ ~3.5 k: L clock path; shorter, the arbiter favours ck0 by ~4 ps
xwed edi ed vdd vss tapsamp_drv
xwlc lci lc vdd vss tapsamp_drv
xae  ed ec ode odc vdd vss tapsamp_arb                      $ ode falls: ck8 first
xal  ld lc odl olc vdd vss tapsamp_arb
xhe  ode odc qe vdd vss tapsamp_hold
xhl  odl olc ql vdd vss tapsamp_hold
Cwclkb clkb vss 6f   $ estimated wire load: ~60 um past the 8 rank-1 flops
Cwclk clki vss 6f    $ estimated wire load: ~60 um clock spine past the 8 rank-1 flops
Cwclk2 clk2 vss 6f   $ estimated wire load: ~60 um clock spine past the 8 rank-2 flops
Cwn1 n1 vss 0.5f     $ estimated wire load: ~5 um rank-1 to rank-2 hop
Cwn2 n2 vss 0.5f
Cwn3 n3 vss 0.5f
Cwn4 n4 vss 0.5f
Cwn5 n5 vss 0.5f
Cwn6 n6 vss 0.5f
Cwn7 n7 vss 0.5f
Cwn8 n8 vss 0.5f
Cwa0 a0 vss 0.5f     $ estimated wire loads: window, ~5 um a net
Cwa8 a8 vss 0.5f
Cwec ec vss 0.5f
Cwed ed vss 0.5f
Cwld ld vss 0.5f
Cwlc lc vss 0.5f
Cwclk2b clk2b vss 6f $ estimated wire load: rank 2's second spine
.ends tapsamp
