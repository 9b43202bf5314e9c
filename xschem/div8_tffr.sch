v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8_tffr: TSPC divide-by-two (9T flip-flop with qb fed back as d) and asynchronous reset: rst_n low holds y high and q low.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=rst_n}
C {opin.sym} -400 -180 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=q}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {x pull-up, two in series: 2x width} 40 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=q}
C {lab_pin.sym} 20 90 0 0 {name=l6 lab=x}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {x pull-down, minimum} 40 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 220 -150 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=x}
C {lab_pin.sym} 220 -120 0 0 {name=l12 lab=vdd}
T {clk gates the x pull-up} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 220 90 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=y}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=vdd}
T {y precharge, minimum} 240 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=l17 lab=x}
C {lab_pin.sym} 420 -150 0 0 {name=l18 lab=y}
C {lab_pin.sym} 420 -90 0 0 {name=l19 lab=b2}
C {lab_pin.sym} 420 -120 0 0 {name=l20 lab=vss}
T {three in series: 2x width for 900 MHz at ss_hot} 440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 420 90 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 420 150 0 0 {name=l23 lab=b4}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=vss}
T {clk foot, as MN2} 440 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MR1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l25 lab=rst_n}
C {lab_pin.sym} 620 -150 0 0 {name=l26 lab=b4}
C {lab_pin.sym} 620 -90 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 -120 0 0 {name=l28 lab=vss}
T {reset: opens the y discharge path} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l29 lab=rst_n}
C {lab_pin.sym} 620 90 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 620 150 0 0 {name=l31 lab=y}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=vdd}
T {reset: holds y high even with clk stopped high} 640 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l33 lab=y}
C {lab_pin.sym} 820 -150 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -90 0 0 {name=l35 lab=q}
C {lab_pin.sym} 820 -120 0 0 {name=l36 lab=vdd}
T {q pull-up: drives the next stage clock} 840 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MN4 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l37 lab=y}
C {lab_pin.sym} 820 90 0 0 {name=l38 lab=q}
C {lab_pin.sym} 820 150 0 0 {name=l39 lab=b3}
C {lab_pin.sym} 820 120 0 0 {name=l40 lab=vss}
T {q pull-down, two in series} 840 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=MN5 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1020 -150 0 0 {name=l42 lab=b3}
C {lab_pin.sym} 1020 -90 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -120 0 0 {name=l44 lab=vss}
T {clk foot of stage 3} 1040 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l45 lab=rst}
C {lab_pin.sym} 1020 90 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1020 150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 120 0 0 {name=l48 lab=vss}
T {reset: q low at once; y high so no fight} 1040 100 0 0 0.15 0.15 {}
