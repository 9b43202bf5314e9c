v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf_pre: the first stage of the output buffer, so that ckout is in phase with the line (the three tapered stages behind it invert).} -200 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {opin.sym} 200 0 0 0 {name=p2 lab=y}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5x the NMOS: equal rise and fall; a third of the next stage (1.2/3 um), light on the blend node} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=y}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
