v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_tapinv: one small inverter a tap, ahead of both trees. The tap then sees one fixed gate whatever the code; with the
trees on the taps, the selected taps carried a tree each and the line's stages moved 10..15 ps with the code (interp-tap-load.md).} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 500 0 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.84 um, ~4 fF on the tap: at 1/0.42 the picked path did not settle at ss_hot and its delay followed the tap's duty (interp-duty-spread.md)} 40 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives four TG drains and, when picked, one tree path (~6 fF)} 40 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=out}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
