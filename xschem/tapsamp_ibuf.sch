v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapsamp_ibuf: input inverter of the lock window; the only load it puts on ck0 or ck8.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {opin.sym} -400 -260 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {~1.3 um of gate on the tap, ~2 fF} 40 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=y}
C {lab_pin.sym} 220 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l8 lab=vss}
T {minimum} 240 100 0 0 0.15 0.15 {}
