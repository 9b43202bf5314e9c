v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_pinv: the inversion of the clock (front) or of the AND (back) at pol 1 / pol 0.} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {opin.sym} -400 -120 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMP1 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=lMP2 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=lMP3 lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=lMP4 lab=vdd}
T {3x the N: rise = fall into the mux and its load at ss_hot} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=0.56 L=0.15 nf=1 mult=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMN1 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=lMN2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=lMN3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=lMN4 lab=vss}
