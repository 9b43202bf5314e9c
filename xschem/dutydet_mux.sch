v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dutydet_mux: transmission-gate 2:1 mux for the window reference: y = a0 (vlo) when s = 0,
a1 (vstart) when s = 1. Low-Vt devices: at 1.35 V a standard pfet (|Vt| ~0.9 V) and nfet would
both be off. y drives the window StrongARM's gate and a 0.24 pF MIM hold cap: without it the StrongARM's
kick (~0.4 V p-p on the switch's output) flips decisions (doc/notes/dutydet-window-kick.md); 1 pF did not
recharge from the ladder between reads (doc/notes/dutydet-window-reference-settling.md).} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a0}
C {ipin.sym} -200 40 0 0 {name=p2 lab=a1}
C {ipin.sym} -200 80 0 0 {name=p3 lab=s}
C {ipin.sym} -200 120 0 0 {name=p4 lab=sb}
C {opin.sym} 700 0 0 0 {name=p5 lab=y}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MN0 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {passes vlo ~0.40 V} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 60 0 0 {name=l1 lab=sb}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=a0}
C {lab_pin.sym} 120 60 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 90 0 0 {name=l4 lab=y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=MP0 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l5 lab=s}
C {lab_pin.sym} 120 -90 0 0 {name=l6 lab=a0}
C {lab_pin.sym} 120 -60 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 120 -30 0 0 {name=l8 lab=y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MN1 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l9 lab=s}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 420 60 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 90 0 0 {name=l12 lab=y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MP1 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {passes vstart ~1.35 V (pfet lvt |Vt| ~0.33 V)} 360 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -60 0 0 {name=l13 lab=sb}
C {lab_pin.sym} 420 -90 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 420 -60 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=y}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 60 0 0 {name=CH W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.24 pF: kick 6 mV on vref; settles from the ladder in a read's 50 ns} 640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 600 90 0 0 {name=l18 lab=vss}
