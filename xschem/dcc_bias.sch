v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_bias: NMOS follower with res_high_po at its source (V-to-I); its drain current, mirrored, sets vbp and vbn.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=g}
C {opin.sym} -400 -120 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -80 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MF W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lmf1 lab=vbp}
C {lab_pin.sym} 20 -70 0 0 {name=lmf2 lab=vs}
C {lab_pin.sym} -20 -100 0 0 {name=lmf3 lab=g}
C {lab_pin.sym} 20 -100 0 0 {name=lmf4 lab=vss}
T {lvt follower: vs = g - Vgs (~0.62 V at tt); L=0.5 so the two paths Vgs match} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RF W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=lrf1 lab=vs}
C {lab_pin.sym} 300 30 0 0 {name=lrf2 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=lrf3 lab=vss}
T {V-to-I: I = vs/R, ~36 kohm: ~19 uA at tp0 down to ~7 uA at tp127 (tt)} 340 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPD W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lmpd1 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=lmpd2 lab=vbp}
C {lab_pin.sym} -20 -300 0 0 {name=lmpd3 lab=vbp}
C {lab_pin.sym} 20 -300 0 0 {name=lmpd4 lab=vdd}
T {lvt diode: vbp ~0.85 V at tp0, above vs (~0.68 V): the follower stays saturated over the span} 40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MPM W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=lmpm1 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=lmpm2 lab=vbn}
C {lab_pin.sym} 280 -300 0 0 {name=lmpm3 lab=vbp}
C {lab_pin.sym} 320 -300 0 0 {name=lmpm4 lab=vdd}
T {1:1 copy of the follower current into the NMOS diode: I_down = I_up} 340 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MND W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=lmnd1 lab=vbn}
C {lab_pin.sym} 620 -70 0 0 {name=lmnd2 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=lmnd3 lab=vbn}
C {lab_pin.sym} 620 -100 0 0 {name=lmnd4 lab=vss}
T {NMOS diode (2L): vbn for the pull-down starve devices} 640 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CP W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=lcp1 lab=vdd}
C {lab_pin.sym} 600 -270 0 0 {name=lcp2 lab=vbp}
T {0.2 pF: holds vbp against the starve devices Cgd kicks} 640 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=CN W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=lcn1 lab=vbn}
C {lab_pin.sym} 900 -70 0 0 {name=lcn2 lab=vss}
T {0.2 pF: the same on vbn} 940 -120 0 0 0.15 0.15 {}
