v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dutydet_sr: NAND SR latch behind a StrongARM. s_n and r_n rest high (comparator in reset), so
q holds the last decision as a static CMOS level between strobes; s_n low sets q = 1, r_n low
resets it. All devices 1/0.15 um: it only has to follow a strobe of ~100 MHz at most.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=s_n}
C {ipin.sym} -200 40 0 0 {name=p2 lab=r_n}
C {opin.sym} 900 -100 0 0 {name=p3 lab=q}
C {opin.sym} 900 -60 0 0 {name=p4 lab=qb}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP1 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {q = nand(s_n, qb)} 60 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=s_n}
C {lab_pin.sym} 120 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -70 0 0 {name=l4 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=MP2 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 230 -100 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 270 -130 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 270 -100 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 270 -70 0 0 {name=l8 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MN1 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 80 40 0 0 {name=l9 lab=s_n}
C {lab_pin.sym} 120 10 0 0 {name=l10 lab=q}
C {lab_pin.sym} 120 40 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 70 0 0 {name=l12 lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MN2 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 80 160 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 120 130 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 120 160 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 190 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MP3 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {qb = nand(r_n, q)} 460 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -100 0 0 {name=l17 lab=r_n}
C {lab_pin.sym} 520 -130 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 520 -100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 520 -70 0 0 {name=l20 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 650 -100 0 0 {name=MP4 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 630 -100 0 0 {name=l21 lab=q}
C {lab_pin.sym} 670 -130 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 670 -100 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 670 -70 0 0 {name=l24 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=MN3 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 480 40 0 0 {name=l25 lab=r_n}
C {lab_pin.sym} 520 10 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 520 40 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 70 0 0 {name=l28 lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MN4 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l29 lab=q}
C {lab_pin.sym} 520 130 0 0 {name=l30 lab=x2}
C {lab_pin.sym} 520 160 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 190 0 0 {name=l32 lab=vss}
