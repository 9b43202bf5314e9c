v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_rsta: the level restorer of each chain's first half, its P 0.8 against 0.42.} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {opin.sym} -400 -120 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMP1 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=lMP2 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=lMP3 lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=lMP4 lab=vdd}
T {0.8: pol 1 overlaps pol 0 at code 0 by ~50 ps at ss_hot, past the chains' mismatch (dcc-code0-mismatch.md)} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMN1 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=lMN2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=lMN3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=lMN4 lab=vss}
T {lvt N, 1.25x the P: still wins with its gate at vr ~0.95 V (code 255 at ff_cold holds)} 40 -20 0 0 0.15 0.15 {}
