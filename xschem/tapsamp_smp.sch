v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapsamp_smp: rank-1 tap sampler: rising-edge TSPC flip-flop (qb = not d) with the x pull-down gated by clkb, so a tap edge after clk rises cannot reach x.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=clkb}
C {opin.sym} -400 -180 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {d input: small gate the line tap drives directly} 40 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=d}
C {lab_pin.sym} 20 90 0 0 {name=l6 lab=a0}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {d input: minimum width, small tap load} 40 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -120 0 0 {name=MP2 W=0.53 L=0.5 nf=1 mult=1 ad=0.154 as=0.154 pd=1.64 ps=1.64 nrd=0.547 nrs=0.547 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 220 -150 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=x}
C {lab_pin.sym} 220 -120 0 0 {name=l12 lab=vdd}
T {hvt, long: x pull-up shuts early in the slow clki edge; falling-tap aperture 8..21 ps, not 27..50+ (W 0.5 gives ~0, 0.6 gives 33 at ss_hot)} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 220 90 0 0 {name=l14 lab=x}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=a0}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=vss}
T {clkb closes the x pull-down ~80 ps before clk rises inside: rising-tap aperture near clk} 240 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 420 -150 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -90 0 0 {name=l19 lab=y}
C {lab_pin.sym} 420 -120 0 0 {name=l20 lab=vdd}
T {y precharge: y is small, minimum width does} 440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN2 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l21 lab=x}
C {lab_pin.sym} 420 90 0 0 {name=l22 lab=y}
C {lab_pin.sym} 420 150 0 0 {name=l23 lab=b2}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=vss}
T {y discharge} 440 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 620 -150 0 0 {name=l26 lab=b2}
C {lab_pin.sym} 620 -90 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 -120 0 0 {name=l28 lab=vss}
T {clk foot of stage 2: minimum, the clock buffer is the slow part} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l29 lab=y}
C {lab_pin.sym} 620 90 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 620 150 0 0 {name=l31 lab=qb}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=vdd}
T {restores qb high fast after the clk-edge glitch} 640 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l33 lab=y}
C {lab_pin.sym} 820 -150 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 820 -90 0 0 {name=l35 lab=b3}
C {lab_pin.sym} 820 -120 0 0 {name=l36 lab=vss}
T {weak pull-down: keeps the glitch on a held 1 shallow} 840 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 820 90 0 0 {name=l38 lab=b3}
C {lab_pin.sym} 820 150 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l40 lab=vss}
T {clk foot of stage 3, minimum} 840 100 0 0 0.15 0.15 {}
