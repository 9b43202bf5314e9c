v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf_drv: three tapered inverters from in to the 250 fF spine on out (out = not in), and outb
from a quarter-scale copy of the last stage, driven from n1, one inversion before n2, into a
quarter-scale MIM load. P/N = 2.5 on every stage: the kit pfet gives ~0.4x the nfet's current
a micron, so rise and fall stay within ~15 %. Fanout ~4 a stage keeps the last stage's input
edge fast (less crowbar current) within the 1.2 mW budget.} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 1300 -200 0 0 {name=p2 lab=out}
C {opin.sym} 1300 200 0 0 {name=p3 lab=outb}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {S1: ~8 fF on the interp's 2/4 um stage (FO ~1.5)} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.24 nrs=0.24 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 W=8.75 L=0.15 nf=1 mult=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08 nrd=0.033 nrs=0.033 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {S2: FO ~3.5 from S1 (n1 also drives S3q)} 340 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -60 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 320 -90 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 320 -60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 W=3.5 L=0.15 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.083 nrs=0.083 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 320 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 90 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=MP3 W=30 L=0.15 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {S3: 250 fF in ~81/67 ps 20-80 % (rise/fall), FO ~3.4 from S2; 14/35 um would give 73 ps
at 1.26 mW, over the 1.2 mW budget} 640 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -260 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 620 -290 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -260 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -230 0 0 {name=l20 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MN3 W=12 L=0.15 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -140 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 620 -170 0 0 {name=l22 lab=out}
C {lab_pin.sym} 620 -140 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -110 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=MP4 W=7.5 L=0.15 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.039 nrs=0.039 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {S3q: S3 / 4, driven from n1 so outb = not out} 640 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 140 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 620 110 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 140 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 170 0 0 {name=l28 lab=outb}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MN4 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 260 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 620 230 0 0 {name=l30 lab=outb}
C {lab_pin.sym} 620 260 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 290 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 230 0 0 {name=CB W=5.3 L=5.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {quarter of the 250 fF spine, less the detector's filter input and the wires: ~58 fF} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 200 0 0 {name=l33 lab=outb}
C {lab_pin.sym} 900 260 0 0 {name=l34 lab=vss}
C {parax_cap.sym} 20 170 0 0 {name=CW1 gnd=vss value=1f m=1}
T {wire: ~10 um to S2 and S3q} 40 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 160 0 0 {name=l35 lab=n1}
C {parax_cap.sym} 320 170 0 0 {name=CW2 gnd=vss value=3f m=1}
T {wire: ~30 um along the last stage} 340 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 160 0 0 {name=l36 lab=n2}
