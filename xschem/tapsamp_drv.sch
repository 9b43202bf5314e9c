v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapsamp_drv: window path driver; strong, so the series resistor sets the extra delay.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {opin.sym} -400 -260 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {~2 k out: small beside the 7..9 k resistor} 40 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=y}
C {lab_pin.sym} 220 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l8 lab=vss}
T {half the PMOS: equal edges} 240 100 0 0 0.15 0.15 {}
