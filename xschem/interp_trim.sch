v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_trim: blend unit on a (tap k) alone, on = 1 drives out, on = 0 leaves it; b side held off.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=on}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPi W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=lMPig lab=on}
C {lab_pin.sym} 20 -230 0 0 {name=lMPid lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=lMPis lab=onb}
C {lab_pin.sym} 20 -200 0 0 {name=lMPib lab=vdd}
T {enable inverter, minimum: static} 40 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -200 0 0 {name=MNi W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -200 0 0 {name=lMNig lab=on}
C {lab_pin.sym} 280 -230 0 0 {name=lMNid lab=onb}
C {lab_pin.sym} 280 -170 0 0 {name=lMNis lab=vss}
C {lab_pin.sym} 280 -200 0 0 {name=lMNib lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPa W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lMPag lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=lMPad lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=lMPas lab=pa}
C {lab_pin.sym} 20 0 0 0 {name=lMPab lab=vdd}
T {minimum unit, ~0.3 of a blend unit on out's rise} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPae W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=lMPaeg lab=onb}
C {lab_pin.sym} 280 -30 0 0 {name=lMPaed lab=pa}
C {lab_pin.sym} 280 30 0 0 {name=lMPaes lab=out}
C {lab_pin.sym} 280 0 0 0 {name=lMPaeb lab=vdd}
T {enable next to out, L = 0.5 as in interp_pair} 300 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNae W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=lMNaeg lab=on}
C {lab_pin.sym} 540 -30 0 0 {name=lMNaed lab=out}
C {lab_pin.sym} 540 30 0 0 {name=lMNaes lab=na}
C {lab_pin.sym} 540 0 0 0 {name=lMNaeb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNa W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=lMNag lab=a}
C {lab_pin.sym} 800 -30 0 0 {name=lMNad lab=na}
C {lab_pin.sym} 800 30 0 0 {name=lMNas lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=lMNab lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=lMPbg lab=b}
C {lab_pin.sym} 20 170 0 0 {name=lMPbd lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=lMPbs lab=pb}
C {lab_pin.sym} 20 200 0 0 {name=lMPbb lab=vdd}
T {b side off: the same gate load on ea and eb} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPbe W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=lMPbeg lab=vdd}
C {lab_pin.sym} 280 170 0 0 {name=lMPbed lab=pb}
C {lab_pin.sym} 280 230 0 0 {name=lMPbes lab=out}
C {lab_pin.sym} 280 200 0 0 {name=lMPbeb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNbe W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=lMNbeg lab=vss}
C {lab_pin.sym} 540 170 0 0 {name=lMNbed lab=out}
C {lab_pin.sym} 540 230 0 0 {name=lMNbes lab=nb}
C {lab_pin.sym} 540 200 0 0 {name=lMNbeb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=lMNbg lab=b}
C {lab_pin.sym} 800 170 0 0 {name=lMNbd lab=nb}
C {lab_pin.sym} 800 230 0 0 {name=lMNbs lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=lMNbb lab=vss}
