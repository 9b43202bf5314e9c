v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_mux8: 8:1 PMOS pass tree (static DC). lvt PMOS: taps lie at 0.55..0.81 vdd.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=i0}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=i1}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=i2}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=i3}
C {ipin.sym} -400 0 0 0 {name=p5 lab=i4}
C {ipin.sym} -400 40 0 0 {name=p6 lab=i5}
C {ipin.sym} -400 80 0 0 {name=p7 lab=i6}
C {ipin.sym} -400 120 0 0 {name=p8 lab=i7}
C {ipin.sym} -400 160 0 0 {name=p9 lab=s0}
C {ipin.sym} -400 200 0 0 {name=p10 lab=s0b}
C {ipin.sym} -400 240 0 0 {name=p11 lab=s1}
C {ipin.sym} -400 280 0 0 {name=p12 lab=s1b}
C {ipin.sym} -400 320 0 0 {name=p13 lab=s2}
C {ipin.sym} -400 360 0 0 {name=p14 lab=s2b}
C {opin.sym} -400 400 0 0 {name=p15 lab=y}
C {iopin.sym} -400 440 0 0 {name=p16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MA0 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=i0}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=m0_0}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=s0}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {lvt, L=0.35 (its minimum): passes taps down to ~0.9 V at ss_hot; carries only gate charge} 40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MA1 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=i1}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=m0_0}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=s0b}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
T {} 40 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MA2 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=i2}
C {lab_pin.sym} 20 -70 0 0 {name=l10 lab=m0_1}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=s0}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vdd}
T {} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA3 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=i3}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=m0_1}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=s0b}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vdd}
T {} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MA4 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=i4}
C {lab_pin.sym} 20 130 0 0 {name=l18 lab=m0_2}
C {lab_pin.sym} -20 100 0 0 {name=l19 lab=s0}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=vdd}
T {} 40 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MA5 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=i5}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=m0_2}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=s0b}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
T {} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MA6 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=i6}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=m0_3}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=s0}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {} 40 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MA7 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=i7}
C {lab_pin.sym} 20 430 0 0 {name=l30 lab=m0_3}
C {lab_pin.sym} -20 400 0 0 {name=l31 lab=s0b}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=vdd}
T {} 40 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MB0 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l33 lab=m0_0}
C {lab_pin.sym} 320 -270 0 0 {name=l34 lab=m1_0}
C {lab_pin.sym} 280 -300 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 320 -300 0 0 {name=l36 lab=vdd}
T {} 340 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MB1 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l37 lab=m0_1}
C {lab_pin.sym} 320 -170 0 0 {name=l38 lab=m1_0}
C {lab_pin.sym} 280 -200 0 0 {name=l39 lab=s1b}
C {lab_pin.sym} 320 -200 0 0 {name=l40 lab=vdd}
T {} 340 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MB2 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l41 lab=m0_2}
C {lab_pin.sym} 320 130 0 0 {name=l42 lab=m1_1}
C {lab_pin.sym} 280 100 0 0 {name=l43 lab=s1}
C {lab_pin.sym} 320 100 0 0 {name=l44 lab=vdd}
T {} 340 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MB3 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l45 lab=m0_3}
C {lab_pin.sym} 320 230 0 0 {name=l46 lab=m1_1}
C {lab_pin.sym} 280 200 0 0 {name=l47 lab=s1b}
C {lab_pin.sym} 320 200 0 0 {name=l48 lab=vdd}
T {} 340 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MC0 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l49 lab=m1_0}
C {lab_pin.sym} 620 -270 0 0 {name=l50 lab=y}
C {lab_pin.sym} 580 -300 0 0 {name=l51 lab=s2}
C {lab_pin.sym} 620 -300 0 0 {name=l52 lab=vdd}
T {} 640 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MC1 W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l53 lab=m1_1}
C {lab_pin.sym} 620 -170 0 0 {name=l54 lab=y}
C {lab_pin.sym} 580 -200 0 0 {name=l55 lab=s2b}
C {lab_pin.sym} 620 -200 0 0 {name=l56 lab=vdd}
T {} 640 -220 0 0 0.15 0.15 {}
