v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_xc: cross-coupled inverter pair tying the two rails of one stage together (a pulls b to ~a and back).
Starved from the line's own bias through one shared P and N device, so it stays ~1/2 of a cell's drive at every vctrl:
the cells always flip it, at the floor current as at full current.} -200 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -300 100 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 160 0 0 {name=p4 lab=vbn}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 220 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -160 0 0 {name=MPS W=20 L=0.35 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {shared starve P: 1/2 of a cell's: never outdrives a cell, and pulls a rail skew in by ~2/3 a stage} 190 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 130 -160 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 170 -190 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 170 -160 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 170 -130 0 0 {name=l4 lab=px}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size: the starve device sets the strength, small gate load} 40 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 -90 0 0 {name=l6 lab=px}
C {lab_pin.sym} 20 -60 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size} 40 30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=b}
C {lab_pin.sym} 20 60 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l12 lab=nx}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MPB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MPA: symmetric rails} 340 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -60 0 0 {name=l13 lab=b}
C {lab_pin.sym} 320 -90 0 0 {name=l14 lab=px}
C {lab_pin.sym} 320 -60 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l16 lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as MNA} 340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 60 0 0 {name=l17 lab=b}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=a}
C {lab_pin.sym} 320 60 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 90 0 0 {name=l20 lab=nx}
C {sky130_fd_pr/nfet_01v8.sym} 150 160 0 0 {name=MNS W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shared starve N: 1/2 of a cell's} 190 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 130 160 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 170 130 0 0 {name=l22 lab=nx}
C {lab_pin.sym} 170 160 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 170 190 0 0 {name=l24 lab=vss}
