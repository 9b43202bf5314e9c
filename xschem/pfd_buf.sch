v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd input buffer: the small inverter the line tap sees, then a restoring inverter. Identical for ref and fb.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/2 um input inverter: the load ck0/ck8 see} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS half of the 1/2 um input inverter} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restores polarity; drives one flop clock (3 gates)} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of MP2: equal edges} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=out}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
