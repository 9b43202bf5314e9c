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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPD W=8 L=0.35 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {P diode: low Vt, so vbp stays high enough for MV at 1.35 V; 1/5 of a cell's starve P, and 4x the first cut's with 4x its current: vbp carries 18 cells' starve gates, and at 1/20 its 1/gm set a 10..20 ns pole that made the loop ring (docs/notes/loop-first-closure.md)} 40 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MV W=32 L=0.5 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {V-to-I: low Vt and wide, so it conducts from ~0.35 V and Vgs moves little; 4x wide for 4x current at the same Vgs} 40 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=ns}
C {sky130_fd_pr/res_high_po.sym} 20 130 0 0 {name=RV W=0.35 L=10 model=res_high_po_0p35 spiceprefix=X mult=4}
T {degeneration, four 11 kohm in parallel (~2.8 kohm): slope dI/dvctrl = 1/RV, 4x the first cut's with the mirrors 4x smaller: same cell current, 4x faster bias} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 100 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 20 160 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -150 -100 0 0 {name=RF W=0.35 L=90 model=res_high_po_0p35 spiceprefix=X mult=4}
T {floor, four ~98 kohm in parallel: (vdd - Vsg)/RF ~48 uA in the diode (the same cell floor as before) keeps the line alive at vctrl = 0} -130 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -150 -130 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} -150 -70 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -170 -100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MPM W=8 L=0.35 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror 1:1 into the N diode; 4x with the P diode} 340 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -200 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 320 -230 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l18 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MND W=4 L=0.3 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {N diode: 1/2 of a cell's starve N, 2L; 4x the first cut's for a 4x faster vbn} 340 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 320 -30 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 320 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 320 30 0 0 {name=l22 lab=vss}
