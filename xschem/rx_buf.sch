v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_buf: CMOS receiver, two inverters. Trip of the first at vdd/2; the second drives dcc in and div8 clk.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=in}
C {opin.sym} -400 -120 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=1.4 L=0.15 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=x}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {2.8x the NMOS: trip point at vdd/2 (tt)} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {small: the 50 ohm source sees ~2 fF} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -70 0 0 {name=l10 lab=out}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=x}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
T {drives two dcc chain inputs + div8 (~8 fF) in ~40 ps} 340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {2.5:1 keeps the rise/fall equal: no added duty error} 340 -20 0 0 0.15 0.15 {}
