v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_pm: pair mux of the ladder tree, (lo, hi) = s ? (blo, bhi) : (alo, ahi); static.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=alo}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=ahi}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=blo}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=bhi}
C {ipin.sym} -400 0 0 0 {name=p5 lab=s}
C {ipin.sym} -400 40 0 0 {name=p6 lab=sb}
C {iopin.sym} -400 80 0 0 {name=p7 lab=lo}
C {iopin.sym} -400 120 0 0 {name=p8 lab=hi}
C {iopin.sym} -400 160 0 0 {name=p9 lab=nw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MA W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lMA1 lab=alo}
C {lab_pin.sym} 20 -270 0 0 {name=lMA2 lab=lo}
C {lab_pin.sym} -20 -300 0 0 {name=lMA3 lab=s}
C {lab_pin.sym} 20 -300 0 0 {name=lMA4 lab=nw}
T {lvt P: passes taps 1.3 V..vdd} 40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MB W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=lMB1 lab=blo}
C {lab_pin.sym} 20 -120 0 0 {name=lMB2 lab=lo}
C {lab_pin.sym} -20 -150 0 0 {name=lMB3 lab=sb}
C {lab_pin.sym} 20 -150 0 0 {name=lMB4 lab=nw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MC W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMC1 lab=ahi}
C {lab_pin.sym} 20 30 0 0 {name=lMC2 lab=hi}
C {lab_pin.sym} -20 0 0 0 {name=lMC3 lab=s}
C {lab_pin.sym} 20 0 0 0 {name=lMC4 lab=nw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MD W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=lMD1 lab=bhi}
C {lab_pin.sym} 20 180 0 0 {name=lMD2 lab=hi}
C {lab_pin.sym} -20 150 0 0 {name=lMD3 lab=sb}
C {lab_pin.sym} 20 150 0 0 {name=lMD4 lab=nw}
