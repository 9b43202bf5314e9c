v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd up flop, D = 1: x is armed (1) while clk is low; clk rising with x = 1 pulls y low (fired); rst or hold pulls x low, x low pulls y high. y holds while clk is low, x while clk is high. q = not(pass(y)) and qb = not(not y): equal final inverters, so the switch pair sees one edge shape on and off.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=rst}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=hold}
C {opin.sym} -300 -80 0 0 {name=p4 lab=q}
C {opin.sym} -300 -40 0 0 {name=p5 lab=qb}
C {opin.sym} -300 0 0 0 {name=p6 lab=y}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {x recharges while clk is low, the moment rst falls: one PMOS, no stack (short blind window)} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset: outdrives MP2 (x < 0.3 V) if clk is low, discharges x fast if clk is high} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=x}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static hold in reset (start low / not armed): ratioed against MP2, off in lock} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset path: x low lifts y} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=x}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {x on top: y is cut from n2 once reset} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=x}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=y}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN3 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clk edge fires: y falls in one gate delay} 1040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {z = not y, drives the qb inverter only} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=y}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=z}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of MP4} 240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 300 0 0 {name=l29 lab=y}
C {lab_pin.sym} 220 270 0 0 {name=l30 lab=z}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {always-on pass gate: w = y, delayed like z} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 420 270 0 0 {name=l34 lab=w}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=y}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP5 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS half of the pass gate} 640 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l38 lab=y}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=w}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {qb = not z, on the up switch (LVT PMOS): NMOS-heavy, so up and upb fall first and both PMOS gates are low at every crossing; sp stays put} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=z}
C {lab_pin.sym} 820 270 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN6 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down 1.5x the pull-up} 1040 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 300 0 0 {name=l45 lab=z}
C {lab_pin.sym} 1020 270 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 1020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP8 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {q = not w, on the dump switch: the twin of the qb inverter} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=w}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=q}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN8 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down 1.5x the pull-up} 240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 600 0 0 {name=l53 lab=w}
C {lab_pin.sym} 220 570 0 0 {name=l54 lab=q}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=vss}
