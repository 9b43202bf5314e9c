v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dutydet_sap: PMOS-input StrongARM for the vctrl window (inputs 0.35..1.45 V). Low-Vt pfets
(|Vt| ~0.33 V) in a well tied to the tail, so vctrl at vstart (~1.35 V) still leaves ~0.45 V of
Vsg; an nfet pair would be off at vlo (~0.40 V). clkb high resets xa, xb, a, b to vss; clkb low
evaluates: the lower input charges its side first. Output inverters give sp/sn resting high like
dutydet_san: sp falls when inp > inn, sn when inp < inn.} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clkb}
C {opin.sym} 1200 -100 0 0 {name=p4 lab=sp}
C {opin.sym} 1200 -60 0 0 {name=p5 lab=sn}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MT W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {tail switch: wide, so the tail sits near vdd and the pair keeps its Vsg} 340 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -300 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 320 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l4 lab=t}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -180 0 0 {name=M1 W=1.25 L=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 model=pfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {input pair, lvt 1.25/0.35: vctrl's gate; its channel charge is the kick on C_loop (1.5 mV at vlo, ff_cold); still resolves vstart +-10 mV in 1.1 ns at ss_hot} 40 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -180 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 220 -210 0 0 {name=l6 lab=t}
C {lab_pin.sym} 220 -180 0 0 {name=l7 lab=t}
C {lab_pin.sym} 220 -150 0 0 {name=l8 lab=a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -180 0 0 {name=M2 W=1.25 L=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 model=pfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 480 -180 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 520 -210 0 0 {name=l10 lab=t}
C {lab_pin.sym} 520 -180 0 0 {name=l11 lab=t}
C {lab_pin.sym} 520 -150 0 0 {name=l12 lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=M3 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {latch pfets, lvt: regenerate from a low a/b} 40 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -60 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 220 -90 0 0 {name=l14 lab=a}
C {lab_pin.sym} 220 -60 0 0 {name=l15 lab=t}
C {lab_pin.sym} 220 -30 0 0 {name=l16 lab=xa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=M4 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 model=pfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=l17 lab=xa}
C {lab_pin.sym} 520 -90 0 0 {name=l18 lab=b}
C {lab_pin.sym} 520 -60 0 0 {name=l19 lab=t}
C {lab_pin.sym} 520 -30 0 0 {name=l20 lab=xb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=M5 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=nfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {latch nfets, lvt 0.5/0.15: regenerate before xa/xb reach a standard Vt; small, light on xa/xb} 60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 60 0 0 {name=l21 lab=xb}
C {lab_pin.sym} 220 30 0 0 {name=l22 lab=xa}
C {lab_pin.sym} 220 60 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 90 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M6 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 model=nfet_01v8_lvt nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l25 lab=xa}
C {lab_pin.sym} 520 30 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 520 60 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 90 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MR1 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {reset nfets: minimum, light on xa/xb} 740 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -120 0 0 {name=l29 lab=clkb}
C {lab_pin.sym} 720 -150 0 0 {name=l30 lab=xa}
C {lab_pin.sym} 720 -120 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 -90 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MR2 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l33 lab=clkb}
C {lab_pin.sym} 720 -30 0 0 {name=l34 lab=xb}
C {lab_pin.sym} 720 0 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 720 30 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=MR3 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 680 120 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} 720 90 0 0 {name=l38 lab=a}
C {lab_pin.sym} 720 120 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 150 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=MR4 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 680 240 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 720 210 0 0 {name=l42 lab=b}
C {lab_pin.sym} 720 240 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 720 270 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -180 0 0 {name=MIP1 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
T {output inverters, minimum: sp = not xb, sn = not xa; equal small loads on xa, xb} 1040 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -180 0 0 {name=l45 lab=xb}
C {lab_pin.sym} 1020 -210 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1020 -180 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 -150 0 0 {name=l48 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MIN1 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 -60 0 0 {name=l49 lab=xb}
C {lab_pin.sym} 1020 -90 0 0 {name=l50 lab=sp}
C {lab_pin.sym} 1020 -60 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 60 0 0 {name=MIP2 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=pfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 60 0 0 {name=l53 lab=xa}
C {lab_pin.sym} 1020 30 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 60 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 90 0 0 {name=l56 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 1000 180 0 0 {name=MIN2 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 model=nfet_01v8 nf=1 mult=1 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 180 0 0 {name=l57 lab=xa}
C {lab_pin.sym} 1020 150 0 0 {name=l58 lab=sn}
C {lab_pin.sym} 1020 180 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 210 0 0 {name=l60 lab=vss}
