v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_inv: minimum inverter for the static code complements t_kb and polb.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {opin.sym} -400 -120 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {minimum: static control, drives <= 128 switch gates} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {minimum} 40 -20 0 0 0.15 0.15 {}
