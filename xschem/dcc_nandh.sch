v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_nandh: the back inversion at pol 0, a half-size dcc_nand with its inputs tied (the AND's load stays light).} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=b}
C {opin.sym} -400 -80 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=0.63 L=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lMP11 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=lMP12 lab=y}
C {lab_pin.sym} -20 -200 0 0 {name=lMP13 lab=a}
C {lab_pin.sym} 20 -200 0 0 {name=lMP14 lab=vdd}
T {half of dcc_nand: same ratio} 40 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 W=0.63 L=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=lMP21 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=lMP22 lab=y}
C {lab_pin.sym} 180 -200 0 0 {name=lMP23 lab=b}
C {lab_pin.sym} 220 -200 0 0 {name=lMP24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MN1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=lMN11 lab=y}
C {lab_pin.sym} 20 -20 0 0 {name=lMN12 lab=n1}
C {lab_pin.sym} -20 -50 0 0 {name=lMN13 lab=a}
C {lab_pin.sym} 20 -50 0 0 {name=lMN14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN2 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=lMN21 lab=n1}
C {lab_pin.sym} 20 130 0 0 {name=lMN22 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=lMN23 lab=b}
C {lab_pin.sym} 20 100 0 0 {name=lMN24 lab=vss}
