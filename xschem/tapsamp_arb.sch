v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapsamp_arb: arbiter, two cross-coupled NAND2; od falls when d rises first, oc when c does. Both rest high while d and c are low.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=c}
C {opin.sym} -400 -220 0 0 {name=p3 lab=od}
C {opin.sym} -400 -180 0 0 {name=p4 lab=oc}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=od}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {d side; the same as the c side} 40 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l5 lab=oc}
C {lab_pin.sym} 220 -150 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=od}
C {lab_pin.sym} 220 -120 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l9 lab=d}
C {lab_pin.sym} 420 90 0 0 {name=l10 lab=od}
C {lab_pin.sym} 420 150 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 420 120 0 0 {name=l12 lab=vss}
T {input at the output end of the stack} 440 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l13 lab=oc}
C {lab_pin.sym} 620 90 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 620 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l17 lab=c}
C {lab_pin.sym} 820 -150 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -90 0 0 {name=l19 lab=oc}
C {lab_pin.sym} 820 -120 0 0 {name=l20 lab=vdd}
T {c side} 840 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=l21 lab=od}
C {lab_pin.sym} 1020 -150 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 -90 0 0 {name=l23 lab=oc}
C {lab_pin.sym} 1020 -120 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l25 lab=c}
C {lab_pin.sym} 20 390 0 0 {name=l26 lab=oc}
C {lab_pin.sym} 20 450 0 0 {name=l27 lab=m2}
C {lab_pin.sym} 20 420 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 420 0 0 {name=l29 lab=od}
C {lab_pin.sym} 220 390 0 0 {name=l30 lab=m2}
C {lab_pin.sym} 220 450 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 420 0 0 {name=l32 lab=vss}
