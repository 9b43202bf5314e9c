v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8_tffs: TSPC divide-by-two, asynchronous set: rst_n low pulls q high; its clk (the stage before) is held low then, so nothing fights.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=rst_n}
C {opin.sym} -400 -220 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MN2 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=l17 lab=x}
C {lab_pin.sym} 420 -150 0 0 {name=l18 lab=y}
C {lab_pin.sym} 420 -90 0 0 {name=l19 lab=b2}
C {lab_pin.sym} 420 -120 0 0 {name=l20 lab=vss}
T {y discharge: this stage runs at fin/4} 440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN3 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 420 90 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 420 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=vss}
T {clk foot, as MN2} 440 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l25 lab=y}
C {lab_pin.sym} 620 -150 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -90 0 0 {name=l27 lab=q}
C {lab_pin.sym} 620 -120 0 0 {name=l28 lab=vdd}
T {q pull-up} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN4 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l29 lab=y}
C {lab_pin.sym} 620 90 0 0 {name=l30 lab=q}
C {lab_pin.sym} 620 150 0 0 {name=l31 lab=b3}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=vss}
T {q pull-down, two in series} 640 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=MN5 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 820 -150 0 0 {name=l34 lab=b3}
C {lab_pin.sym} 820 -90 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 -120 0 0 {name=l36 lab=vss}
T {clk foot of stage 3} 840 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=MR1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l37 lab=rst_n}
C {lab_pin.sym} 820 90 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 820 150 0 0 {name=l39 lab=q}
C {lab_pin.sym} 820 120 0 0 {name=l40 lab=vdd}
T {set: q high at once (clk low, so MN5 is off)} 840 100 0 0 0.15 0.15 {}
