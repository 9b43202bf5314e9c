v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd start latch (NAND-NAND SR): clrb = start low clears it; setb = dnb low (first fb edge counted) sets it. armb = 0 releases the ref flop.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=setb}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=clrb}
C {opin.sym} -300 -120 0 0 {name=p3 lab=armed}
C {opin.sym} -300 -80 0 0 {name=p4 lab=armb}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static latch, minimum size} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=setb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=armed}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=armb}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=armed}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=setb}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=armed}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=na}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=armb}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=na}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=clrb}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=armb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 1040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=armed}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=armb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=clrb}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=armb}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 300 0 0 {name=l29 lab=armed}
C {lab_pin.sym} 220 270 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vss}
