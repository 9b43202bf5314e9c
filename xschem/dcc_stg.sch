v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_stg: current-starved inverter (both rails), one delay-line cell of a dcc path.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=a}
C {opin.sym} -400 -120 0 0 {name=p2 lab=y}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPS W=4.0 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lmps1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=lmps2 lab=np}
C {lab_pin.sym} -20 -200 0 0 {name=lmps3 lab=vbp}
C {lab_pin.sym} 20 -200 0 0 {name=lmps4 lab=vdd}
T {starve up: 4x the lvt diode, same L: I_up = 4 I_bias (28..76 uA at tt); no wider, or its drain charge shares into y and the delay stops following the current} 40 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPW W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lmpw1 lab=np}
C {lab_pin.sym} 20 -70 0 0 {name=lmpw2 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=lmpw3 lab=a}
C {lab_pin.sym} 20 -100 0 0 {name=lmpw4 lab=vdd}
T {switch: lvt at its minimum L, so it turns on as far from vdd as the NMOS does from vss: a slow input ramp then delays rise and fall alike} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNW W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lmnw1 lab=y}
C {lab_pin.sym} 20 30 0 0 {name=lmnw2 lab=nn}
C {lab_pin.sym} -20 0 0 0 {name=lmnw3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=lmnw4 lab=vss}
T {switch: minimum L} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNS W=2.0 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=lmns1 lab=nn}
C {lab_pin.sym} 20 130 0 0 {name=lmns2 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=lmns3 lab=vbn}
C {lab_pin.sym} 20 100 0 0 {name=lmns4 lab=vss}
T {starve down: 4x the NMOS diode (2L): I_down = I_up} 40 80 0 0 0.15 0.15 {}
