v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_rst: level restorer: two inverters that sharpen the starved chain edge before the majority gate (non-inverting).} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {opin.sym} -400 -120 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lmp11 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=lmp12 lab=ab}
C {lab_pin.sym} -20 -100 0 0 {name=lmp13 lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=lmp14 lab=vdd}
T {first: small, sees the slow chain ramp; trip set so rise and fall delays match} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lmn11 lab=ab}
C {lab_pin.sym} 20 30 0 0 {name=lmn12 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=lmn13 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=lmn14 lab=vss}
T {first: small} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=lmp21 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=lmp22 lab=y}
C {lab_pin.sym} 280 -100 0 0 {name=lmp23 lab=ab}
C {lab_pin.sym} 320 -100 0 0 {name=lmp24 lab=vdd}
T {second: 2:1, sharp edges into the majority gate (~8 fF), so its AND/OR trip points see the same edge} 340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=lmn21 lab=y}
C {lab_pin.sym} 320 30 0 0 {name=lmn22 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=lmn23 lab=ab}
C {lab_pin.sym} 320 0 0 0 {name=lmn24 lab=vss}
T {second} 340 -20 0 0 0.15 0.15 {}
