v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp preset: psel picks vtest (0) or vstart (1); preset = 1 joins the pick to vctrl. Pass gates, so both ends pass at 1.71 V.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=preset}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=psel}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vtest}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vstart}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static select inverter: minimum} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=psel}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pselb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=psel}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=pselb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static enable inverter: minimum} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=preset}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=presetb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=preset}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=presetb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vtest gate, NMOS half: helps below ~1 V} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=pselb}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=m}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vtest}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP3 W=3 L=0.35 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {LVT PMOS carries the 1.25..1.35 V levels (the NMOS is weak there): ~2k on} 1040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=psel}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=vtest}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=m}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vstart gate} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=psel}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=m}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vstart}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MP4 W=3 L=0.35 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {LVT PMOS half, as MP3} 240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 300 0 0 {name=l29 lab=pselb}
C {lab_pin.sym} 220 270 0 0 {name=l30 lab=vstart}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=m}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {preset gate onto vctrl; off leakage << Icp} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=preset}
C {lab_pin.sym} 420 270 0 0 {name=l34 lab=vctrl}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=m}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MP5 W=3 L=0.35 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {LVT PMOS half, as MP3: tau = 2 pF x (ladder + 4k)} 640 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=presetb}
C {lab_pin.sym} 620 270 0 0 {name=l38 lab=m}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vdd}
