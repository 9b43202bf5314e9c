v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapsamp_sff: rank-2 static master-slave flip-flop on ck's rising edge (ckb = not ck, one inverter later); qb = not d, driven at all times.} -400 -400 0 0 0.3 0.3 {}
T {A TSPC here left qb floating half a cycle and pulled it low at each clock rise until y fell: 0.40 V at ss_hot with no load on qb.} -400 -360 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 -180 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1 W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=lMP1g lab=d}
C {lab_pin.sym} 20 -150 0 0 {name=lMP1s lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=lMP1d lab=a1}
C {lab_pin.sym} 20 -120 0 0 {name=lMP1b lab=vdd}
T {master in: open while ck low} 40 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MP2 W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=lMP2g lab=ck}
C {lab_pin.sym} 20 -70 0 0 {name=lMP2s lab=a1}
C {lab_pin.sym} 20 -10 0 0 {name=lMP2d lab=mb}
C {lab_pin.sym} 20 -40 0 0 {name=lMP2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=lMN2g lab=ckb}
C {lab_pin.sym} 20 10 0 0 {name=lMN2d lab=mb}
C {lab_pin.sym} 20 70 0 0 {name=lMN2s lab=a0}
C {lab_pin.sym} 20 40 0 0 {name=lMN2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=lMN1g lab=d}
C {lab_pin.sym} 20 90 0 0 {name=lMN1d lab=a0}
C {lab_pin.sym} 20 150 0 0 {name=lMN1s lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=lMN1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP3 W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=lMP3g lab=mb}
C {lab_pin.sym} 220 -150 0 0 {name=lMP3s lab=vdd}
C {lab_pin.sym} 220 -90 0 0 {name=lMP3d lab=m}
C {lab_pin.sym} 220 -120 0 0 {name=lMP3b lab=vdd}
T {master inverter} 240 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=lMN3g lab=mb}
C {lab_pin.sym} 220 90 0 0 {name=lMN3d lab=m}
C {lab_pin.sym} 220 150 0 0 {name=lMN3s lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=lMN3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=lMP4g lab=m}
C {lab_pin.sym} 420 -150 0 0 {name=lMP4s lab=vdd}
C {lab_pin.sym} 420 -90 0 0 {name=lMP4d lab=a2}
C {lab_pin.sym} 420 -120 0 0 {name=lMP4b lab=vdd}
T {master keeper, ck high: minimum} 440 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=lMP5g lab=ckb}
C {lab_pin.sym} 420 -70 0 0 {name=lMP5s lab=a2}
C {lab_pin.sym} 420 -10 0 0 {name=lMP5d lab=mb}
C {lab_pin.sym} 420 -40 0 0 {name=lMP5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 40 0 0 {name=lMN5g lab=ck}
C {lab_pin.sym} 420 10 0 0 {name=lMN5d lab=mb}
C {lab_pin.sym} 420 70 0 0 {name=lMN5s lab=a3}
C {lab_pin.sym} 420 40 0 0 {name=lMN5b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=lMN4g lab=m}
C {lab_pin.sym} 420 90 0 0 {name=lMN4d lab=a3}
C {lab_pin.sym} 420 150 0 0 {name=lMN4s lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=lMN4b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MP6 W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=lMP6g lab=mb}
C {lab_pin.sym} 620 -150 0 0 {name=lMP6s lab=vdd}
C {lab_pin.sym} 620 -90 0 0 {name=lMP6d lab=a4}
C {lab_pin.sym} 620 -120 0 0 {name=lMP6b lab=vdd}
T {slave in: open while ck high} 640 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MP7 W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -40 0 0 {name=lMP7g lab=ckb}
C {lab_pin.sym} 620 -70 0 0 {name=lMP7s lab=a4}
C {lab_pin.sym} 620 -10 0 0 {name=lMP7d lab=s}
C {lab_pin.sym} 620 -40 0 0 {name=lMP7b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=lMN7g lab=ck}
C {lab_pin.sym} 620 10 0 0 {name=lMN7d lab=s}
C {lab_pin.sym} 620 70 0 0 {name=lMN7s lab=a5}
C {lab_pin.sym} 620 40 0 0 {name=lMN7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=lMN6g lab=mb}
C {lab_pin.sym} 620 90 0 0 {name=lMN6d lab=a5}
C {lab_pin.sym} 620 150 0 0 {name=lMN6s lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=lMN6b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MP8 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=lMP8g lab=s}
C {lab_pin.sym} 820 -150 0 0 {name=lMP8s lab=vdd}
C {lab_pin.sym} 820 -90 0 0 {name=lMP8d lab=qb}
C {lab_pin.sym} 820 -120 0 0 {name=lMP8b lab=vdd}
T {qb driver: a logic pin and its route} 840 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MN8 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=lMN8g lab=s}
C {lab_pin.sym} 820 90 0 0 {name=lMN8d lab=qb}
C {lab_pin.sym} 820 150 0 0 {name=lMN8s lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=lMN8b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MP9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=lMP9g lab=qb}
C {lab_pin.sym} 1020 -150 0 0 {name=lMP9s lab=vdd}
C {lab_pin.sym} 1020 -90 0 0 {name=lMP9d lab=a6}
C {lab_pin.sym} 1020 -120 0 0 {name=lMP9b lab=vdd}
T {slave keeper, ck low: minimum} 1040 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MP10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -40 0 0 {name=lMP10g lab=ck}
C {lab_pin.sym} 1020 -70 0 0 {name=lMP10s lab=a6}
C {lab_pin.sym} 1020 -10 0 0 {name=lMP10d lab=s}
C {lab_pin.sym} 1020 -40 0 0 {name=lMP10b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=lMN10g lab=ckb}
C {lab_pin.sym} 1020 10 0 0 {name=lMN10d lab=s}
C {lab_pin.sym} 1020 70 0 0 {name=lMN10s lab=a7}
C {lab_pin.sym} 1020 40 0 0 {name=lMN10b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=lMN9g lab=qb}
C {lab_pin.sym} 1020 90 0 0 {name=lMN9d lab=a7}
C {lab_pin.sym} 1020 150 0 0 {name=lMN9s lab=vss}
C {lab_pin.sym} 1020 120 0 0 {name=lMN9b lab=vss}
