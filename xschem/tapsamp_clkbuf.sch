v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapsamp_clkbuf: one small inverter (the load ck0 sees; yb = not a, closes the rank-1 x pull-downs) driving the rank-1 clock buffer (y = a); y2 = not y clocks rank 2 half a cycle later, y3 = not y2 is rank 2's other phase.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {opin.sym} -400 -260 0 0 {name=p2 lab=yb}
C {opin.sym} -400 -220 0 0 {name=p3 lab=y}
C {opin.sym} -400 -180 0 0 {name=p4 lab=y2}
C {opin.sym} -400 -160 0 0 {name=p7 lab=y3}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1 W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=yb}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
T {small input gate: ~1.5 um in all on ck0} 40 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 90 0 0 {name=l6 lab=yb}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {small input gate} 40 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP2 W=3.0 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l9 lab=yb}
C {lab_pin.sym} 220 -150 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=y}
C {lab_pin.sym} 220 -120 0 0 {name=l12 lab=vdd}
T {rank-1 clock: ~35 fF of 8 flops, wire and MP3/MN3; FO ~3 from MP1/MN1} 240 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l13 lab=yb}
C {lab_pin.sym} 220 90 0 0 {name=l14 lab=y}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=vss}
T {half the PMOS: equal edges} 240 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MP3 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=l17 lab=y}
C {lab_pin.sym} 420 -150 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -90 0 0 {name=l19 lab=y2}
C {lab_pin.sym} 420 -120 0 0 {name=l20 lab=vdd}
T {rank-2 clock, not timing-critical: kept small to load y little} 440 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN3 W=0.75 L=0.15 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l21 lab=y}
C {lab_pin.sym} 420 90 0 0 {name=l22 lab=y2}
C {lab_pin.sym} 420 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=vss}
T {half the PMOS} 440 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MP4 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l41 lab=y2}
C {lab_pin.sym} 620 -150 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 -90 0 0 {name=l43 lab=y3}
C {lab_pin.sym} 620 -120 0 0 {name=l44 lab=vdd}
T {rank-2 ckb from y2, not from y: y's load sets rank 1's aperture} 640 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN4 W=0.75 L=0.15 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l45 lab=y2}
C {lab_pin.sym} 620 90 0 0 {name=l46 lab=y3}
C {lab_pin.sym} 620 150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l48 lab=vss}
T {half the PMOS} 640 100 0 0 0.15 0.15 {}
