v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_buf: two inverters between an 8:1 tree and its replica stage. The tree output rises slowly and stops short of vdd
(three TGs in series after a slow tap); the buffer squares it so the replica sees a clean edge and the tap's pulse survives.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 500 0 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {P = N: trip ~0.75 V, below mid: meets the tree's slow, clipped rise early and its fall late, so the 2 % the tree cuts off a high pulse is put back} 40 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small: ~2 fF on the tree output keeps its RC short} 40 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x the N: equal edges into the replica's 6 um switch pair (~40 ps)} 340 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -60 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 320 -90 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=out}
C {lab_pin.sym} 320 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 90 0 0 {name=l16 lab=vss}
