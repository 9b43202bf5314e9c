v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_ibb: input buffer, second inverter; drives the pol mux, the front NAND and their dummies.} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {opin.sym} -400 -120 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=3.85 L=0.15 nf=1 mult=1 ad=1.1165 as=1.1165 pd=8.28 ps=8.28 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMP1 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=lMP2 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=lMP3 lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=lMP4 lab=vdd}
T {P/N 3: high trip, its high phase wider} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMN1 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=lMN2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=lMN3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=lMN4 lab=vss}
T {3x minimum} 40 -20 0 0 0.15 0.15 {}
