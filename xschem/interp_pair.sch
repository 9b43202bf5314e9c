v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_pair: blend unit. en = 0 drives out from a (tap k), en = 1 from b (tap k+1), inverting.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=enb}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPa W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l113 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l115 lab=pa}
C {lab_pin.sym} 20 0 0 0 {name=l116 lab=vdd}
T {input device at the rail: a and b always see the same gate load; 1.26 um (3x the N) with the wide P enable gives out equal rise and fall} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPae W=1.8 L=0.35 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.161 nrs=0.161 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l117 lab=en}
C {lab_pin.sym} 280 -30 0 0 {name=l118 lab=pa}
C {lab_pin.sym} 280 30 0 0 {name=l119 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l120 lab=vdd}
T {enable next to out, L = 0.35: weaker (0.5) made out integrate A and B, but out then never settled at ss_hot and its edges carried the taps' duty 3x (interp-duty-spread.md). P 1.8 um: at 0.84 out rose 3x slower than it fell (interp-no-toggle.md)} 300 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNae W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l121 lab=enb}
C {lab_pin.sym} 540 -30 0 0 {name=l122 lab=out}
C {lab_pin.sym} 540 30 0 0 {name=l123 lab=na}
C {lab_pin.sym} 540 0 0 0 {name=l124 lab=vss}
T {N stack minimum 0.42 um: eight inputs (~13 um of gate) = about one line tap's load, so one replica cell a path drives them} 560 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNa W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l125 lab=a}
C {lab_pin.sym} 800 -30 0 0 {name=l126 lab=na}
C {lab_pin.sym} 800 30 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPb W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l129 lab=b}
C {lab_pin.sym} 20 170 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l131 lab=pb}
C {lab_pin.sym} 20 200 0 0 {name=l132 lab=vdd}
T {b side: the same devices, enable swapped} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPbe W=1.8 L=0.35 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.161 nrs=0.161 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 280 170 0 0 {name=l134 lab=pb}
C {lab_pin.sym} 280 230 0 0 {name=l135 lab=out}
C {lab_pin.sym} 280 200 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNbe W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l137 lab=en}
C {lab_pin.sym} 540 170 0 0 {name=l138 lab=out}
C {lab_pin.sym} 540 230 0 0 {name=l139 lab=nb}
C {lab_pin.sym} 540 200 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l141 lab=b}
C {lab_pin.sym} 800 170 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 800 230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l144 lab=vss}
