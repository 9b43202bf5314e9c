v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_bias: vctrl to starve current. I = (vctrl - Vgs)/RV through a degenerated V-to-I, plus a floor (vdd - Vsg)/RF
so the line toggles with vctrl at 0 V. vbp biases the PMOS starve devices, vbn (through MPM, MND) the NMOS ones; cells mirror 8x.} -300 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {opin.sym} 500 -200 0 0 {name=p2 lab=vbp}
C {opin.sym} 500 0 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPD W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {P diode: low Vt, so vbp stays high enough for MV at 1.35 V; 1/8 of a cell's starve P} 40 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MV W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {V-to-I: low Vt and wide, so it conducts from ~0.35 V and Vgs moves little} 40 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=ns}
C {sky130_fd_pr/res_high_po.sym} 20 130 0 0 {name=RV W=0.35 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration, ~11 kohm: slope dI/dvctrl = 1/RV; steep enough for a 1.8x band over 0.35..1.35 V} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 100 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 20 160 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -150 -100 0 0 {name=RF W=0.35 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
T {floor, ~98 kohm: (vdd - Vsg)/RF ~12 uA keeps the line alive at vctrl = 0 and band 3 passing 400 MHz at 0.35 V} -130 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -150 -130 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} -150 -70 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -170 -100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MPM W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror 1:1 into the N diode} 340 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -200 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 320 -230 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l18 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MND W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {N diode: 1/8 of a cell's starve N, 2L} 340 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 320 -30 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 320 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 30 0 0 {name=l22 lab=vss}
