v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_bias: the line's V-to-I (vcdl_vi) copied for the replica stages, and a mirror into an N diode for their
starve N (the line starves only its pull-up).} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {opin.sym} -300 40 0 0 {name=p2 lab=vbp}
C {opin.sym} -300 80 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPD W=5 L=0.35 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {bias diode as the line's} 40 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=lMPDg lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=lMPDd lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=lMPDb lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=lMPDs lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MV W=32 L=0.5 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {V-to-I as the line's} 40 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=lMVg lab=vctrl}
C {lab_pin.sym} 20 -30 0 0 {name=lMVd lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=lMVb lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=lMVs lab=ns}
C {sky130_fd_pr/res_high_po.sym} 20 130 0 0 {name=RV W=0.35 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration as the line's, ~7 kohm} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 100 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 20 160 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -150 -100 0 0 {name=RF W=0.35 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
T {floor as the line's} -130 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -150 -130 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} -150 -70 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -170 -100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MPM W=5 L=0.35 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror 1:1 into the N diode} 340 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -200 0 0 {name=lMPMg lab=vbp}
C {lab_pin.sym} 320 -230 0 0 {name=lMPMd lab=vdd}
C {lab_pin.sym} 320 -200 0 0 {name=lMPMb lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=lMPMs lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MND W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {N diode, 2L as the starve N} 340 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=lMNDg lab=vbn}
C {lab_pin.sym} 320 -30 0 0 {name=lMNDd lab=vbn}
C {lab_pin.sym} 320 0 0 0 {name=lMNDb lab=vss}
C {lab_pin.sym} 320 30 0 0 {name=lMNDs lab=vss}
