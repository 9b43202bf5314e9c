v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_dom: one supply domain: tap lo or hi (th), native follower, bleed, decoupling.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=lo}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=hi}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=th}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=thb}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vr}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MSL W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lMSL1 lab=lo}
C {lab_pin.sym} 20 -270 0 0 {name=lMSL2 lab=g}
C {lab_pin.sym} -20 -300 0 0 {name=lMSL3 lab=th}
C {lab_pin.sym} 20 -300 0 0 {name=lMSL4 lab=vdd}
T {static: lo while th = 0} 40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MSH W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=lMSH1 lab=hi}
C {lab_pin.sym} 20 -120 0 0 {name=lMSH2 lab=g}
C {lab_pin.sym} -20 -150 0 0 {name=lMSH3 lab=thb}
C {lab_pin.sym} 20 -150 0 0 {name=lMSH4 lab=vdd}
T {hi while th = 1} 40 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CG W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=lCG1 lab=g}
C {lab_pin.sym} 300 -270 0 0 {name=lCG2 lab=vss}
T {32 fF: holds the gate against the follower's kick} 340 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MF W=2 L=0.6 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMF1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=lMF2 lab=vr}
C {lab_pin.sym} -20 0 0 0 {name=lMF3 lab=g}
C {lab_pin.sym} 20 0 0 0 {name=lMF4 lab=vss}
T {native: drops ~0.1 V, so vr reaches 1.45 V at ss_hot} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RB W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=lRB1 lab=vr}
C {lab_pin.sym} 300 30 0 0 {name=lRB2 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=lRB3 lab=vss}
T {~150 k: 7..10 uA bleed, more than the chain's own current} 340 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CD W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=lCD1 lab=vr}
C {lab_pin.sym} 600 30 0 0 {name=lCD2 lab=vss}
T {0.3 pF: one stage's charge moves vr < 20 mV} 640 -20 0 0 0.15 0.15 {}
