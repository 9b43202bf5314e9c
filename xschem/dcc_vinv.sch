v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_vinv: chain inverter on a follower supply vr; lvt both, so it switches down to vr ~0.95 V at ss_hot.} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {opin.sym} -400 -120 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vr}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMP1 lab=vr}
C {lab_pin.sym} 20 -70 0 0 {name=lMP2 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=lMP3 lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=lMP4 lab=vr}
T {lvt minimum L; 2x the N: even edges at vr ~1.2 V} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMN1 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=lMN2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=lMN3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=lMN4 lab=vss}
T {minimum: the chain's load is the next gate} 40 -20 0 0 0.15 0.15 {}
