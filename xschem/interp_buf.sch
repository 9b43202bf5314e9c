v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_buf: one inverter between an 8:1 tree and its replica stage. The tree now carries full-swing edges from the tap
inverters, so one stage squares it; it is the inversion the tap inverters added, taken back.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} 500 0 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2x the N: equal edges into the replica's 6 um switch pair (~40 ps); ~4 fF on the tree output} 340 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -60 0 0 {name=l9 lab=in}
C {lab_pin.sym} 320 -90 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l13 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=out}
C {lab_pin.sym} 320 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 90 0 0 {name=l16 lab=vss}
