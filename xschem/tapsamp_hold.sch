v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapsamp_hold: NAND SR latch behind the arbiter; holds the last decision while d and c are low. y = 1 when d came first.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=s_n}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=r_n}
C {opin.sym} -400 -220 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=s_n}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=q}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {q = nand(s_n, qb); small: light load on the arbiter} 40 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 220 -150 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=q}
C {lab_pin.sym} 220 -120 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l9 lab=s_n}
C {lab_pin.sym} 420 90 0 0 {name=l10 lab=q}
C {lab_pin.sym} 420 150 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 420 120 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 620 90 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 620 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l17 lab=r_n}
C {lab_pin.sym} 820 -150 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -90 0 0 {name=l19 lab=qb}
C {lab_pin.sym} 820 -120 0 0 {name=l20 lab=vdd}
T {qb = nand(r_n, q)} 840 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=l21 lab=q}
C {lab_pin.sym} 1020 -150 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 -90 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 1020 -120 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l25 lab=r_n}
C {lab_pin.sym} 20 390 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 20 450 0 0 {name=l27 lab=m2}
C {lab_pin.sym} 20 420 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 420 0 0 {name=l29 lab=q}
C {lab_pin.sym} 220 390 0 0 {name=l30 lab=m2}
C {lab_pin.sym} 220 450 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 420 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MPO W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -420 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 420 -450 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 420 -390 0 0 {name=l35 lab=y}
C {lab_pin.sym} 420 -420 0 0 {name=l36 lab=vdd}
T {output: y = q} 440 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MNO W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 420 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 620 390 0 0 {name=l38 lab=y}
C {lab_pin.sym} 620 450 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 420 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -420 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -420 0 0 {name=l41 lab=q}
C {lab_pin.sym} 820 -450 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 820 -390 0 0 {name=l43 lab=yd}
C {lab_pin.sym} 820 -420 0 0 {name=l44 lab=vdd}
T {dummy: equal loads on q and qb} 840 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MND W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 420 0 0 {name=l45 lab=q}
C {lab_pin.sym} 1020 390 0 0 {name=l46 lab=yd}
C {lab_pin.sym} 1020 450 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 420 0 0 {name=l48 lab=vss}
