v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_cell: one current-starved inverter of the delay line, with three band MIM caps switched onto its output.
Band thermometer bt2..bt0: 000 band 0 (fastest), 001, 011, 111 band 3. Starve gates vbp/vbn come from vcdl_bias.} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 900 0 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 200 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 300 0 0 {name=p5 lab=bt2}
C {ipin.sym} -300 340 0 0 {name=p6 lab=bt1}
C {ipin.sym} -300 380 0 0 {name=p7 lab=bt0}
C {iopin.sym} -300 -300 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPS W=16 L=0.35 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {starve P: low Vt for headroom, 2L for flicker; 8x the bias diode, ~450 uA at 1.35 V} 40 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=np}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch P: minimum L; wide enough that the starve device, not the switch, sets the current} 40 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=np}
C {lab_pin.sym} 20 -100 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l8 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch N: minimum L, half the P} 40 70 0 0 0.2 0.2 {}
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
T {band switch 0: Ron x C0 ~30 ps, well under a stage} 340 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=bt0}
C {lab_pin.sym} 320 70 0 0 {name=l18 lab=out}
C {lab_pin.sym} 320 100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 130 0 0 {name=l20 lab=c0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C0 model=cap_mim_m3_1 W=2.35 L=2.35 MF=1 spiceprefix=X}
T {C0 ~13 fF: band 1 = ~0.5x the node's ~22 fF, delay x1.5} 360 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=c0}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {band switch 1: W scales with C1} 540 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 100 0 0 {name=l23 lab=bt1}
C {lab_pin.sym} 520 70 0 0 {name=l24 lab=out}
C {lab_pin.sym} 520 100 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 520 130 0 0 {name=l26 lab=c1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {C1 ~20 fF: band 2 adds 33 fF, delay x1.5^2} 560 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l27 lab=c1}
C {lab_pin.sym} 520 230 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MB2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {band switch 2: W scales with C2} 740 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 100 0 0 {name=l29 lab=bt2}
C {lab_pin.sym} 720 70 0 0 {name=l30 lab=out}
C {lab_pin.sym} 720 100 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 130 0 0 {name=l32 lab=c2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C2 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
T {C2 ~30 fF: band 3 adds 63 fF, delay x1.5^3} 760 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l33 lab=c2}
C {lab_pin.sym} 720 230 0 0 {name=l34 lab=vss}
