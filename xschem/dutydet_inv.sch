v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dutydet_inv: small inverter for strobe -> strobe_b (the window StrongARM's clock) and
wsel -> wsel_b (the mux). Slow control edges, light loads (< 15 fF).} -200 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {opin.sym} 200 0 0 0 {name=p2 lab=y}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {2x the nfet: near-equal edges} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=y}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
