v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_mux8: 8:1 TG tree, select a2 a1 a0 (binary, a0 first level). Paths A and B are two copies.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=in4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=in5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=in6}
C {ipin.sym} -400 280 0 0 {name=p8 lab=in7}
C {ipin.sym} -400 320 0 0 {name=p9 lab=a0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=a0b}
C {ipin.sym} -400 400 0 0 {name=p11 lab=a1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=a1b}
C {ipin.sym} -400 480 0 0 {name=p13 lab=a2}
C {ipin.sym} -400 520 0 0 {name=p14 lab=a2b}
C {opin.sym} -400 560 0 0 {name=p15 lab=out}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN10e W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a0b}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=in0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n10}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {0.5/1.0 um TG: each tap inverter drives two of these (paths A and B)} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP10e W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=a0}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=n10}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=in0}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN10o W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=a0}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=in1}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=n10}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP10o W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=a0b}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=n10}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=in1}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN11e W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=a0b}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=in2}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=n11}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MP11e W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l21 lab=a0}
C {lab_pin.sym} 280 170 0 0 {name=l22 lab=n11}
C {lab_pin.sym} 280 230 0 0 {name=l23 lab=in2}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MN11o W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l25 lab=a0}
C {lab_pin.sym} 540 170 0 0 {name=l26 lab=in3}
C {lab_pin.sym} 540 230 0 0 {name=l27 lab=n11}
C {lab_pin.sym} 540 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MP11o W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l29 lab=a0b}
C {lab_pin.sym} 800 170 0 0 {name=l30 lab=n11}
C {lab_pin.sym} 800 230 0 0 {name=l31 lab=in3}
C {lab_pin.sym} 800 200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN12e W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=a0b}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=in4}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=n12}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MP12e W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l37 lab=a0}
C {lab_pin.sym} 280 370 0 0 {name=l38 lab=n12}
C {lab_pin.sym} 280 430 0 0 {name=l39 lab=in4}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MN12o W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l41 lab=a0}
C {lab_pin.sym} 540 370 0 0 {name=l42 lab=in5}
C {lab_pin.sym} 540 430 0 0 {name=l43 lab=n12}
C {lab_pin.sym} 540 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MP12o W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l45 lab=a0b}
C {lab_pin.sym} 800 370 0 0 {name=l46 lab=n12}
C {lab_pin.sym} 800 430 0 0 {name=l47 lab=in5}
C {lab_pin.sym} 800 400 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN13e W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=a0b}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=in6}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=n13}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MP13e W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l53 lab=a0}
C {lab_pin.sym} 280 570 0 0 {name=l54 lab=n13}
C {lab_pin.sym} 280 630 0 0 {name=l55 lab=in6}
C {lab_pin.sym} 280 600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MN13o W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l57 lab=a0}
C {lab_pin.sym} 540 570 0 0 {name=l58 lab=in7}
C {lab_pin.sym} 540 630 0 0 {name=l59 lab=n13}
C {lab_pin.sym} 540 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MP13o W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l61 lab=a0b}
C {lab_pin.sym} 800 570 0 0 {name=l62 lab=n13}
C {lab_pin.sym} 800 630 0 0 {name=l63 lab=in7}
C {lab_pin.sym} 800 600 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN20e W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l65 lab=a1b}
C {lab_pin.sym} 20 770 0 0 {name=l66 lab=n10}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=n20}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
T {levels 2, 3: 1/2 um, twice level 1: halves the tree RC; no tap sees them} 40 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MP20e W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l69 lab=a1}
C {lab_pin.sym} 280 770 0 0 {name=l70 lab=n20}
C {lab_pin.sym} 280 830 0 0 {name=l71 lab=n10}
C {lab_pin.sym} 280 800 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MN20o W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l73 lab=a1}
C {lab_pin.sym} 540 770 0 0 {name=l74 lab=n11}
C {lab_pin.sym} 540 830 0 0 {name=l75 lab=n20}
C {lab_pin.sym} 540 800 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MP20o W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l77 lab=a1b}
C {lab_pin.sym} 800 770 0 0 {name=l78 lab=n20}
C {lab_pin.sym} 800 830 0 0 {name=l79 lab=n11}
C {lab_pin.sym} 800 800 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN21e W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l81 lab=a1b}
C {lab_pin.sym} 20 970 0 0 {name=l82 lab=n12}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=n21}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MP21e W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1000 0 0 {name=l85 lab=a1}
C {lab_pin.sym} 280 970 0 0 {name=l86 lab=n21}
C {lab_pin.sym} 280 1030 0 0 {name=l87 lab=n12}
C {lab_pin.sym} 280 1000 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MN21o W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l89 lab=a1}
C {lab_pin.sym} 540 970 0 0 {name=l90 lab=n13}
C {lab_pin.sym} 540 1030 0 0 {name=l91 lab=n21}
C {lab_pin.sym} 540 1000 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=MP21o W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l93 lab=a1b}
C {lab_pin.sym} 800 970 0 0 {name=l94 lab=n21}
C {lab_pin.sym} 800 1030 0 0 {name=l95 lab=n13}
C {lab_pin.sym} 800 1000 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN3e W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=a2b}
C {lab_pin.sym} 20 1170 0 0 {name=l98 lab=n20}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=out}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
T {level 3 into the two replica stage inputs} 40 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MP3e W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=l101 lab=a2}
C {lab_pin.sym} 280 1170 0 0 {name=l102 lab=out}
C {lab_pin.sym} 280 1230 0 0 {name=l103 lab=n20}
C {lab_pin.sym} 280 1200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MN3o W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l105 lab=a2}
C {lab_pin.sym} 540 1170 0 0 {name=l106 lab=n21}
C {lab_pin.sym} 540 1230 0 0 {name=l107 lab=out}
C {lab_pin.sym} 540 1200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MP3o W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1200 0 0 {name=l109 lab=a2b}
C {lab_pin.sym} 800 1170 0 0 {name=l110 lab=out}
C {lab_pin.sym} 800 1230 0 0 {name=l111 lab=n21}
C {lab_pin.sym} 800 1200 0 0 {name=l112 lab=vdd}
