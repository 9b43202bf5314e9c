v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_maj: mirror majority gate, y = not MAJ(a,b,c). With c = polb: AND (pol=0) or OR (pol=1) of the true clocks.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=c}
C {opin.sym} -400 -40 0 0 {name=p4 lab=y}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=y}
C {lab_pin.sym} 20 130 0 0 {name=l2 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
T {a-b series branch; 2x min for two in series} 40 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=b}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNC W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=y}
C {lab_pin.sym} 320 130 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 280 100 0 0 {name=l11 lab=c}
C {lab_pin.sym} 320 100 0 0 {name=l12 lab=vss}
T {c in series with (a or b)} 340 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNA2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 320 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=a}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {} 340 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNB2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 620 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l19 lab=b}
C {lab_pin.sym} 620 200 0 0 {name=l20 lab=vss}
T {} 640 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l22 lab=p1}
C {lab_pin.sym} -20 -200 0 0 {name=l23 lab=a}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=vdd}
T {mirror of the pull-down: self-dual, so AND and OR edges match} 40 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPB1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l25 lab=p1}
C {lab_pin.sym} 20 -70 0 0 {name=l26 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l27 lab=b}
C {lab_pin.sym} 20 -100 0 0 {name=l28 lab=vdd}
T {} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPA2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 280 -200 0 0 {name=l31 lab=a}
C {lab_pin.sym} 320 -200 0 0 {name=l32 lab=vdd}
T {} 340 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPB2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 580 -200 0 0 {name=l35 lab=b}
C {lab_pin.sym} 620 -200 0 0 {name=l36 lab=vdd}
T {} 640 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPC W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l37 lab=p2}
C {lab_pin.sym} 320 -70 0 0 {name=l38 lab=y}
C {lab_pin.sym} 280 -100 0 0 {name=l39 lab=c}
C {lab_pin.sym} 320 -100 0 0 {name=l40 lab=vdd}
T {} 340 -120 0 0 0.15 0.15 {}
