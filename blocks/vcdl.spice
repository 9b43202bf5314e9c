* vcdl: nine taps of two pull-up-starved inverters, buffered; 4 cap bands, bt2..bt0 thermometer, 000 fastest.
* Only rising edges ramp; the next inverter's unstarved pull-down ends each ramp (vcdl-pulse-loss.md).

.subckt vcdl_vi vctrl vbp vdd vss
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 $ bias diode; cells mirror it 4.5:1, for the vbp pole
XMV vbp vctrl ns vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=33 nf=1 ad=9.57 as=9.57 pd=66.58 ps=66.58 m=1 $ V-to-I, low Vt for headroom under vbp; L 0.25: its gate is most of vctrl's extra C
XRV vss ns vss sky130_fd_pr__res_high_po_0p35 W=0.35 L=2.6 mult=1 m=1 $ degeneration, ~2.6 kohm
XRF vss vbp vss sky130_fd_pr__res_high_po_0p35 W=0.35 L=40 mult=1 m=1 $ floor: band 3 passes 400 MHz 40 % at 0.35 V
.ends vcdl_vi

.subckt vcdl_inv in out vbp bt2 bt1 bt0 vdd vss
XPS np vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=54 nf=4 ad=7.83 as=11.74 pd=55.16 ps=82.74 m=1 $ starve P, 2L; 4 fingers of 13.5 (LU.3); np's charge kicks out at each rise
XP out in np vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=1 $ switch P; 6.5 read 2.84 mW at tt
XN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 m=1 $ unstarved pull-down, 2x: half the delay at vstart is this fall
XB0 out bt0 t0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ band switch, series, top-plate side: off, out sees only this drain; lvt, 1.5: more of C0 follows the ramp
XC0 t0 vss sky130_fd_pr__cap_mim_m3_1 W=3.500 L=3.500 MF=1 m=1 $ band 1: 1.56x band 0 at vtest, so tt keeps band 0; no larger: 10 % overlap at ff, 1.89 V, 105 C
XB1 out bt1 t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ 1 um: each um of drain costs band 0 ~25 ps at ss_hot
XC1 t1 vss sky130_fd_pr__cap_mim_m3_1 W=2.400 L=2.400 MF=1 m=1 $ band 2: ~1.2x band 1, passes 800 MHz at 0.35 V at ff_cold; 2.45 put plate 1's via2 by bt2's m2
XB2 out bt2 t2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XC2 t2 vss sky130_fd_pr__cap_mim_m3_1 W=2.800 L=2.800 MF=1 m=1 $ band 3: ~1.2x band 2; max_delay at ff_cold
.ends vcdl_inv

.subckt vcdl_tap in out vdd vss
XP1 m in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ 1.5x with N1
XN1 m in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 $ trips on b's slow ramp: its Vt offset moves m; 2 um read 2.6 ps sigma a tap edge
XP2 out m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ 2/3 of 6/3: less load on m; drives 13..36 fF
XN2 out m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
.ends vcdl_tap

.subckt vcdl_dum in vdd vss
XP1 m in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 $ a tap buffer's input stage: loads the A node as the tap loads B
XN1 m in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=1 $ 1.1x the tap's N1, as 2.2 to 2: evens a with b (drift)
.ends vcdl_dum

.subckt vcdl in ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vctrl bt2 bt1 bt0 vdd vss
Xbias vctrl vbp vdd vss vcdl_vi
* stage 0 is the input stage; ck_k = buffered b_k
Xa0 in a0 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xb0 a0 b0 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd0 a0 vdd vss vcdl_dum
Xt0 b0 ck0 vdd vss vcdl_tap
Xa1 b0 a1 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xb1 a1 b1 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd1 a1 vdd vss vcdl_dum
Xt1 b1 ck1 vdd vss vcdl_tap
Xa2 b1 a2 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xb2 a2 b2 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd2 a2 vdd vss vcdl_dum
Xt2 b2 ck2 vdd vss vcdl_tap
Xa3 b2 a3 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xb3 a3 b3 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd3 a3 vdd vss vcdl_dum
Xt3 b3 ck3 vdd vss vcdl_tap
Xa4 b3 a4 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xb4 a4 b4 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd4 a4 vdd vss vcdl_dum
Xt4 b4 ck4 vdd vss vcdl_tap
Xa5 b4 a5 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xb5 a5 b5 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd5 a5 vdd vss vcdl_dum
Xt5 b5 ck5 vdd vss vcdl_tap
Xa6 b5 a6 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xb6 a6 b6 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd6 a6 vdd vss vcdl_dum
Xt6 b6 ck6 vdd vss vcdl_tap
Xa7 b6 a7 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xb7 a7 b7 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd7 a7 vdd vss vcdl_dum
Xt7 b7 ck7 vdd vss vcdl_tap
Xa8 b7 a8 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xb8 a8 b8 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd8 a8 vdd vss vcdl_dum
Xt8 b8 ck8 vdd vss vcdl_tap
* b8 into a9, as b0..b7 into their next stage: a rail-tied gate at b8 read ck8 5 ps early
Xa9 b8 a9 vbp bt2 bt1 bt0 vdd vss vcdl_inv
Xd9 a9 vdd vss vcdl_dum
* a9's next stage, as a dummy (follows XP, XN)
XM9p vdd a9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XM9n vss a9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 m=1
.ends vcdl
