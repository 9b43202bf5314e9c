v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_sec: two inverters on vr (delay set by vr), then a contention-reduced level shifter to vdd. o = in, ob = not in.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=in}
C {opin.sym} -400 -120 0 0 {name=p2 lab=o}
C {opin.sym} -400 -80 0 0 {name=p3 lab=ob}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vr}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1 W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vr}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=a1}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vr}
T {lvt: regular PMOS is off below vr ~0.9 V} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {lvt, 1/3 of the PMOS width: near-equal edges on vr} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MP2 W=1.5 L=0.35 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vr}
C {lab_pin.sym} 320 -70 0 0 {name=l10 lab=a2}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=a1}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vr}
T {as MP1: matched rise/fall keeps the pulse} 340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {as MN1} 340 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l17 lab=qb}
C {lab_pin.sym} 620 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 620 100 0 0 {name=l20 lab=vss}
T {lvt pull-down gated at vr: its drive sets most of the vr slope} 640 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l21 lab=q}
C {lab_pin.sym} 920 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l23 lab=a1}
C {lab_pin.sym} 920 100 0 0 {name=l24 lab=vss}
T {as MN3, other side} 940 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 620 -70 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 580 -100 0 0 {name=l27 lab=q}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
T {cross-coupled pull-up} 640 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 580 -200 0 0 {name=l31 lab=a2}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=vdd}
T {gated by a2: nearly off when a2 = vr, so MN3 fights little} 640 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l33 lab=pa}
C {lab_pin.sym} 920 -70 0 0 {name=l34 lab=q}
C {lab_pin.sym} 880 -100 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 920 -100 0 0 {name=l36 lab=vdd}
T {cross-coupled pull-up} 940 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 920 -170 0 0 {name=l38 lab=pa}
C {lab_pin.sym} 880 -200 0 0 {name=l39 lab=a1}
C {lab_pin.sym} 920 -200 0 0 {name=l40 lab=vdd}
T {gated by a1, as MP5} 940 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 -70 0 0 {name=l42 lab=o}
C {lab_pin.sym} 1180 -100 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 1220 -100 0 0 {name=l44 lab=vdd}
T {restored output, full swing} 1240 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=o}
C {lab_pin.sym} 1220 30 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=vss}
T {min} 1240 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MP8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1520 -70 0 0 {name=l50 lab=ob}
C {lab_pin.sym} 1480 -100 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1520 -100 0 0 {name=l52 lab=vdd}
T {complement output: same load on q and qb} 1540 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l53 lab=ob}
C {lab_pin.sym} 1520 30 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l55 lab=q}
C {lab_pin.sym} 1520 0 0 0 {name=l56 lab=vss}
T {min} 1540 -20 0 0 0.15 0.15 {}
