v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_band: the line cell's three band caps and switches, on the blend's output. out then slows with the band as the
replica edges do, so it still integrates A and B at 400 MHz in the slow bands (interp-out-band.md).} -300 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=out}
C {ipin.sym} -300 40 0 0 {name=p2 lab=bt2}
C {ipin.sym} -300 80 0 0 {name=p3 lab=bt1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=bt0}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MB0 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switches and caps as vcdl_cell's} 340 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=bt0}
C {lab_pin.sym} 320 70 0 0 {name=l18 lab=c0}
C {lab_pin.sym} 320 100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 130 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C0 model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
T {~8 fF} 360 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=out}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=c0}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l23 lab=bt1}
C {lab_pin.sym} 520 70 0 0 {name=l24 lab=c1}
C {lab_pin.sym} 520 100 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 520 130 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=C1 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
T {~19 fF} 560 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l27 lab=out}
C {lab_pin.sym} 520 230 0 0 {name=l28 lab=c1}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MB2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l29 lab=bt2}
C {lab_pin.sym} 720 70 0 0 {name=l30 lab=c2}
C {lab_pin.sym} 720 100 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 130 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C2 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
T {~21 fF} 760 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l33 lab=out}
C {lab_pin.sym} 720 230 0 0 {name=l34 lab=c2}
