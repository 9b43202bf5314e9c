v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_rep: the replica stage ahead of the blend: the line's stage (vcdl_inv) with its band caps, starved on both
sides and on a copy of the line's V-to-I, so A and B ramp like the line in every band, rate and corner.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=bt2}
C {ipin.sym} -300 200 0 0 {name=p6 lab=bt1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=bt0}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPS W=27 L=0.35 nf=1 mult=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {starve P as the line's (lvt, 0.35), 1.5x its 18 um: A and B ramp over 1.3..1.5 tap spacings into nine blend inputs} 40 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=lMPSg lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=lMPSd lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=lMPSb lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=lMPSs lab=np}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=4.5 L=0.15 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch P, 1.5x the line's} 40 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=lMPg lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=lMPd lab=np}
C {lab_pin.sym} 20 -100 0 0 {name=lMPb lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=lMPs lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch N} 40 70 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=lMNg lab=in}
C {lab_pin.sym} 20 70 0 0 {name=lMNd lab=out}
C {lab_pin.sym} 20 100 0 0 {name=lMNb lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=lMNs lab=nn}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNS W=6.5 L=0.3 nf=1 mult=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve N: the line pulls down unstarved; here the fall is a ramp too, about as long as the rise} 40 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=lMNSg lab=vbn}
C {lab_pin.sym} 20 170 0 0 {name=lMNSd lab=nn}
C {lab_pin.sym} 20 200 0 0 {name=lMNSb lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=lMNSs lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MB0 W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {band switches and caps as the line's} 340 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=lMB0g lab=bt0}
C {lab_pin.sym} 320 70 0 0 {name=lMB0d lab=c0}
C {lab_pin.sym} 320 100 0 0 {name=lMB0b lab=vss}
C {lab_pin.sym} 320 130 0 0 {name=lMB0s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 220 0 0 {name=C0 model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=lC0t lab=out}
C {lab_pin.sym} 320 250 0 0 {name=lC0b lab=c0}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MB1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=lMB1g lab=bt1}
C {lab_pin.sym} 520 70 0 0 {name=lMB1d lab=c1}
C {lab_pin.sym} 520 100 0 0 {name=lMB1b lab=vss}
C {lab_pin.sym} 520 130 0 0 {name=lMB1s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 220 0 0 {name=C1 model=cap_mim_m3_1 W=1.87 L=1.87 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=lC1t lab=out}
C {lab_pin.sym} 520 250 0 0 {name=lC1b lab=c1}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MB2 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=lMB2g lab=bt2}
C {lab_pin.sym} 720 70 0 0 {name=lMB2d lab=c2}
C {lab_pin.sym} 720 100 0 0 {name=lMB2b lab=vss}
C {lab_pin.sym} 720 130 0 0 {name=lMB2s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 220 0 0 {name=C2 model=cap_mim_m3_1 W=2.47 L=2.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=lC2t lab=out}
C {lab_pin.sym} 720 250 0 0 {name=lC2b lab=c2}
