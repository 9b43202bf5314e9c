v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_maj: y = not MAJ(a,b,c) = c ? NOR(a,b) : NAND(a,b). With c = pol: AND (pol=0) or OR (pol=1) after the output inverter.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=c}
C {opin.sym} -400 -40 0 0 {name=p4 lab=y}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNCB W=2.2 L=0.15 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=lmncb1 lab=y}
C {lab_pin.sym} 20 130 0 0 {name=lmncb2 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=lmncb3 lab=cb}
C {lab_pin.sym} 20 100 0 0 {name=lmncb4 lab=vss}
T {c = 0 (AND): 3-stack pull-down, wide so it matches the parallel pull-up when a and b switch together} 40 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA1 W=2.2 L=0.15 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lmna11 lab=n1}
C {lab_pin.sym} 20 230 0 0 {name=lmna12 lab=n2}
C {lab_pin.sym} -20 200 0 0 {name=lmna13 lab=a}
C {lab_pin.sym} 20 200 0 0 {name=lmna14 lab=vss}
T {AND stack} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNB1 W=2.2 L=0.15 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=lmnb11 lab=n2}
C {lab_pin.sym} 20 330 0 0 {name=lmnb12 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=lmnb13 lab=b}
C {lab_pin.sym} 20 300 0 0 {name=lmnb14 lab=vss}
T {AND stack} 40 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNC W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=lmnc1 lab=y}
C {lab_pin.sym} 320 130 0 0 {name=lmnc2 lab=n3}
C {lab_pin.sym} 280 100 0 0 {name=lmnc3 lab=c}
C {lab_pin.sym} 320 100 0 0 {name=lmnc4 lab=vss}
T {c = 1 (OR): either input pulls down} 340 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNA2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lmna21 lab=n3}
C {lab_pin.sym} 320 230 0 0 {name=lmna22 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=lmna23 lab=a}
C {lab_pin.sym} 320 200 0 0 {name=lmna24 lab=vss}
T {OR pair} 340 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNB2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=lmnb21 lab=n3}
C {lab_pin.sym} 620 230 0 0 {name=lmnb22 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=lmnb23 lab=b}
C {lab_pin.sym} 620 200 0 0 {name=lmnb24 lab=vss}
T {OR pair} 640 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPCB W=7 L=0.15 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lmpcb1 lab=p1}
C {lab_pin.sym} 20 -270 0 0 {name=lmpcb2 lab=y}
C {lab_pin.sym} -20 -300 0 0 {name=lmpcb3 lab=cb}
C {lab_pin.sym} 20 -300 0 0 {name=lmpcb4 lab=vdd}
T {c = 1 (OR): 3-stack pull-up, mirror of the AND stack} 40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPA1 W=7 L=0.15 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lmpa11 lab=p2}
C {lab_pin.sym} 20 -370 0 0 {name=lmpa12 lab=p1}
C {lab_pin.sym} -20 -400 0 0 {name=lmpa13 lab=a}
C {lab_pin.sym} 20 -400 0 0 {name=lmpa14 lab=vdd}
T {OR stack} 40 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPB1 W=7 L=0.15 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=lmpb11 lab=vdd}
C {lab_pin.sym} 20 -470 0 0 {name=lmpb12 lab=p2}
C {lab_pin.sym} -20 -500 0 0 {name=lmpb13 lab=b}
C {lab_pin.sym} 20 -500 0 0 {name=lmpb14 lab=vdd}
T {OR stack} 40 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPC W=2.6 L=0.15 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=lmpc1 lab=p3}
C {lab_pin.sym} 320 -270 0 0 {name=lmpc2 lab=y}
C {lab_pin.sym} 280 -300 0 0 {name=lmpc3 lab=c}
C {lab_pin.sym} 320 -300 0 0 {name=lmpc4 lab=vdd}
T {c = 0 (AND): either input pulls up} 340 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPA2 W=2.6 L=0.15 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=lmpa21 lab=vdd}
C {lab_pin.sym} 320 -370 0 0 {name=lmpa22 lab=p3}
C {lab_pin.sym} 280 -400 0 0 {name=lmpa23 lab=a}
C {lab_pin.sym} 320 -400 0 0 {name=lmpa24 lab=vdd}
T {AND pair} 340 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPB2 W=2.6 L=0.15 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=lmpb21 lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=lmpb22 lab=p3}
C {lab_pin.sym} 580 -400 0 0 {name=lmpb23 lab=b}
C {lab_pin.sym} 620 -400 0 0 {name=lmpb24 lab=vdd}
T {AND pair} 640 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=lmpi1 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=lmpi2 lab=cb}
C {lab_pin.sym} 880 -300 0 0 {name=lmpi3 lab=c}
C {lab_pin.sym} 920 -300 0 0 {name=lmpi4 lab=vdd}
T {static complement of c} 940 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=lmni1 lab=cb}
C {lab_pin.sym} 920 -170 0 0 {name=lmni2 lab=vss}
C {lab_pin.sym} 880 -200 0 0 {name=lmni3 lab=c}
C {lab_pin.sym} 920 -200 0 0 {name=lmni4 lab=vss}
T {static complement of c} 940 -220 0 0 0.15 0.15 {}
