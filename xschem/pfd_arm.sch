v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd arm: a rising-edge flop, D = 1, cleared while start is low. A ck (ref) low seen with start high sets m; the next ck rise sets armed and armb falls. The ref flop's x is held through that edge, so both flops open between ref edge k and fb edge k: fb k meets ref k+1 at any gap 0..T/2. m and armb block their set gates, so nothing inside toggles once armed. Its twin on fb is a load only.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=start}
C {opin.sym} -300 -120 0 0 {name=p3 lab=armb}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {stb = not start: static, minimum} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=start}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=stb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=start}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=stb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {s1 = ck low, start high, m low: 1 um, the three-stack sets m in a 40 % low phase at ss_hot} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=stb}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 um, as MP1} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=m}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=p2}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ck at the output, minimum: light on ck} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: light on ck} 1040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=s1}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=stb}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=s1}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {m holds s1 low: no toggling once set} 240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 300 0 0 {name=l29 lab=m}
C {lab_pin.sym} 220 270 0 0 {name=l30 lab=s1}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mb = not(s1 or m): minimum} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 420 270 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=p4}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 640 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=m}
C {lab_pin.sym} 620 270 0 0 {name=l38 lab=p4}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=mb}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 820 270 0 0 {name=l42 lab=mb}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 1040 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 300 0 0 {name=l45 lab=m}
C {lab_pin.sym} 1020 270 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 1020 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {m = not(stb or mb): 0.84 um stack} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=stb}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=p6}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP7 W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 um, as MP6} 240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 600 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 220 570 0 0 {name=l54 lab=p6}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=m}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start low clears m} 440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 600 0 0 {name=l57 lab=stb}
C {lab_pin.sym} 420 570 0 0 {name=l58 lab=m}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 640 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 600 0 0 {name=l61 lab=mb}
C {lab_pin.sym} 620 570 0 0 {name=l62 lab=m}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {s2b = not(ck and m and armb): minimum, light on ck} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 600 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 820 570 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 820 630 0 0 {name=l67 lab=s2b}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MP9 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 1040 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 600 0 0 {name=l69 lab=m}
C {lab_pin.sym} 1020 570 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l71 lab=s2b}
C {lab_pin.sym} 1020 600 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP10 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {armb holds s2b high: no toggling once armed} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=armb}
C {lab_pin.sym} 20 870 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=s2b}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ck at the output: it comes last} 240 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 900 0 0 {name=l77 lab=ck}
C {lab_pin.sym} 220 870 0 0 {name=l78 lab=s2b}
C {lab_pin.sym} 220 930 0 0 {name=l79 lab=n8}
C {lab_pin.sym} 220 900 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN9 W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 um: the three-stack} 440 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 900 0 0 {name=l81 lab=m}
C {lab_pin.sym} 420 870 0 0 {name=l82 lab=n8}
C {lab_pin.sym} 420 930 0 0 {name=l83 lab=n9}
C {lab_pin.sym} 420 900 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MN10 W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84 um, as MN9} 640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 900 0 0 {name=l85 lab=armb}
C {lab_pin.sym} 620 870 0 0 {name=l86 lab=n9}
C {lab_pin.sym} 620 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP11 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {armed = not(s2b and armb): minimum} 840 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 900 0 0 {name=l89 lab=s2b}
C {lab_pin.sym} 820 870 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 820 930 0 0 {name=l91 lab=armed}
C {lab_pin.sym} 820 900 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MP12 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 1040 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 900 0 0 {name=l93 lab=armb}
C {lab_pin.sym} 1020 870 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1020 930 0 0 {name=l95 lab=armed}
C {lab_pin.sym} 1020 900 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 40 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=s2b}
C {lab_pin.sym} 20 1170 0 0 {name=l98 lab=armed}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=n11}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 240 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1200 0 0 {name=l101 lab=armb}
C {lab_pin.sym} 220 1170 0 0 {name=l102 lab=n11}
C {lab_pin.sym} 220 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP13 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {armb = not(start and armed): start low holds both flops} 440 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1200 0 0 {name=l105 lab=start}
C {lab_pin.sym} 420 1170 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 420 1230 0 0 {name=l107 lab=armb}
C {lab_pin.sym} 420 1200 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP14 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum} 640 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1200 0 0 {name=l109 lab=armed}
C {lab_pin.sym} 620 1170 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=l111 lab=armb}
C {lab_pin.sym} 620 1200 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {releases both holds (2 um of gate, 2 fF): 1 um, armed last} 840 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1200 0 0 {name=l113 lab=armed}
C {lab_pin.sym} 820 1170 0 0 {name=l114 lab=armb}
C {lab_pin.sym} 820 1230 0 0 {name=l115 lab=n13}
C {lab_pin.sym} 820 1200 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MN14 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 um, as MN13} 1040 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1200 0 0 {name=l117 lab=start}
C {lab_pin.sym} 1020 1170 0 0 {name=l118 lab=n13}
C {lab_pin.sym} 1020 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l120 lab=vss}
