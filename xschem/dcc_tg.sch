v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_tg: transmission gate, a to y while en = 1.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=y}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMN1 lab=y}
C {lab_pin.sym} 20 -70 0 0 {name=lMN2 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=lMN3 lab=en}
C {lab_pin.sym} 20 -100 0 0 {name=lMN4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMP1 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=lMP2 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=lMP3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=lMP4 lab=vdd}
T {2x the N: equal rise and fall} 40 -20 0 0 0.15 0.15 {}
