v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_fol: NMOS source follower; vr = g - Vgs supplies one delay chain. MIM decouples the chain current.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=g}
C {opin.sym} -400 -120 0 0 {name=p2 lab=vr}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MF W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=vr}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=g}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {lvt, wide: vr as high as the top tap allows (~1.05 V at tt)} 40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RB W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vr}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vss}
T {~25 kohm bleed (~40 uA): vr falls within ~60 ns when the code steps down} 340 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CD W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l8 lab=vr}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=vss}
T {0.4 pF: holds vr through an edge (~25 fC), small enough to settle in ~60 ns} 640 -20 0 0 0.15 0.15 {}
