v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dutydet_san: NMOS-input StrongARM for the duty compare (inputs near vdd/2). clk low resets
sp, sn, a, b to vdd; clk high evaluates: the higher input pulls its side down first and the
cross-coupled pair regenerates on xa/xb. Two inverters a side buffer them: sp falls when
inp > inn, sn when inp < inn; both rest high, so a NAND SR latch holds the decision. Without the
buffers the latch's state-dependent gate load gave +-9.6 mV of hysteresis (0.27 % duty;
docs/notes/dutydet-latch-hysteresis.md); with them +-0.6 mV, the bench's resolution. Offset is set by M1/M2: 4/1 um gives ~2.6 mV sigma (tt_mm,
pair), under the 6 mV sigma of 0.5 % duty at 3 sigma.} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {opin.sym} 1400 -100 0 0 {name=p4 lab=sp}
C {opin.sym} 1400 -60 0 0 {name=p5 lab=sn}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MT W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail switch: fast start, little drop} 340 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 300 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 320 270 0 0 {name=l2 lab=t}
C {lab_pin.sym} 320 300 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 330 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=M1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair 4/1: offset} 60 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 180 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 220 150 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 210 0 0 {name=l8 lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 500 180 0 0 {name=M2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 180 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 520 150 0 0 {name=l10 lab=b}
C {lab_pin.sym} 520 180 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 520 210 0 0 {name=l12 lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M3 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch nfets: 2L for matching, small for low kick} 60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=xa}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M4 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l17 lab=xa}
C {lab_pin.sym} 520 30 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 520 60 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 520 90 0 0 {name=l20 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M5 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch pfets} 60 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -60 0 0 {name=l21 lab=xb}
C {lab_pin.sym} 220 -90 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l24 lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M6 W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=l25 lab=xa}
C {lab_pin.sym} 520 -90 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 520 -60 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 520 -30 0 0 {name=l28 lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset pfets: minimum; nodes have 10 ns to precharge} 740 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -240 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 720 -270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 720 -240 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 720 -210 0 0 {name=l32 lab=xa}
C {sky130_fd_pr/pfet_01v8.sym} 700 -120 0 0 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -120 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 720 -150 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 720 -120 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 720 -90 0 0 {name=l36 lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 720 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l40 lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=MR4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 120 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 720 90 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 720 120 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 720 150 0 0 {name=l44 lab=b}
T {output buffers: equal, state-independent loads on xa/xb} 1000 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MIP1 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l45 lab=xa}
C {lab_pin.sym} 1020 -330 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l48 lab=ya}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=MIN1 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 -180 0 0 {name=l49 lab=xa}
C {lab_pin.sym} 1020 -210 0 0 {name=l50 lab=ya}
C {lab_pin.sym} 1020 -180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 -150 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MIP2 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l53 lab=ya}
C {lab_pin.sym} 1220 -330 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l56 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=MIN2 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 -180 0 0 {name=l57 lab=ya}
C {lab_pin.sym} 1220 -210 0 0 {name=l58 lab=sp}
C {lab_pin.sym} 1220 -180 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 -150 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MIP3 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l61 lab=xb}
C {lab_pin.sym} 1020 -30 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l64 lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MIN3 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l65 lab=xb}
C {lab_pin.sym} 1020 90 0 0 {name=l66 lab=yb}
C {lab_pin.sym} 1020 120 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 150 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MIP4 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l69 lab=yb}
C {lab_pin.sym} 1220 -30 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l72 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MIN4 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l73 lab=yb}
C {lab_pin.sym} 1220 90 0 0 {name=l74 lab=sn}
C {lab_pin.sym} 1220 120 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l76 lab=vss}
