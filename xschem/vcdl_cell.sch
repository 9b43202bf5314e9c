v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_cell: one current-starved inverter of the delay line, with three band MIM caps switched onto its output.
Band thermometer bt2..bt0: 000 band 0 (fastest), 001, 011, 111 band 3. Starve gates vbp/vbn come from vcdl_bias.
Band caps are switched at their bottom plate (switch source at vss): an on cap swings the full 0..vdd with out, so rising
and falling edges see the same load (a series NMOS switch clipped it at vdd - Vt: see docs/notes/vcdl-pulse-narrowing.md).} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 900 0 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 200 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 300 0 0 {name=p5 lab=bt2}
C {ipin.sym} -300 340 0 0 {name=p6 lab=bt1}
C {ipin.sym} -300 380 0 0 {name=p7 lab=bt0}
C {iopin.sym} -300 -300 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPS W=40 L=0.35 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {starve P: low Vt for headroom, 2L for flicker; 20x the bias diode: at 10x the pull-up lagged at low current and the taps' high pulse narrowed stage by stage (loop at 40 % duty, docs/notes/vcdl-pulse-narrowing.md); 20x keeps ck8's duty within ~2 % of ck0's at 0.6..0.8 V} 40 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=np}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=4.5 L=0.15 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch P: minimum L, 3x the N: its |Vt| ~1 V turns it on late on a slow falling input; at 3x the pull-up matches the pull-down at vtest} 40 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=np}
C {lab_pin.sym} 20 -100 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l8 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch N: minimum L, 1/3 of the P} 40 70 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=out}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=nn}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNS W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve N: 2L; 8x the bias diode} 40 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 20 170 0 0 {name=l14 lab=nn}
C {lab_pin.sym} 20 200 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MB0 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {band switch 0 at the cap bottom plate, source at vss: Vgs = vdd on both edges; Ron x C0 ~20 ps} 340 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=bt0}
C {lab_pin.sym} 320 70 0 0 {name=l18 lab=c0}
C {lab_pin.sym} 320 100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 130 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C0 model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
T {C0 ~8 fF full swing: ~0.3x the node's ~28 fF, band 1 ~1.3x band 0} 360 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=out}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=c0}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {band switch 1: W scales with C1 (off: the floating plate leaves ~1 fF of junction in series)} 540 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 100 0 0 {name=l23 lab=bt1}
C {lab_pin.sym} 520 70 0 0 {name=l24 lab=c1}
C {lab_pin.sym} 520 100 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 520 130 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=C1 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
T {C1 ~19 fF: band 2 ~1.5x band 1, so band 2 at vtest is clearly longer than T at 800 MHz and the search keeps band 1} 560 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l27 lab=out}
C {lab_pin.sym} 520 230 0 0 {name=l28 lab=c1}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MB2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {band switch 2: W scales with C2} 740 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 100 0 0 {name=l29 lab=bt2}
C {lab_pin.sym} 720 70 0 0 {name=l30 lab=c2}
C {lab_pin.sym} 720 100 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 130 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C2 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
T {C2 ~21 fF: band 3 ~1.3x band 2; more and band 3 at 0.35 V no longer passes 400 MHz} 760 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l33 lab=out}
C {lab_pin.sym} 720 230 0 0 {name=l34 lab=c2}
