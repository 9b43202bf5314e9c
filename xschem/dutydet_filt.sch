v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dutydet_filt: two-pole RC low-pass, one a polarity; y settles to duty x vdd. R1C1 = R2C2 = 10 ns;
R2 is 4x R1 and C2 a quarter of C1 so the second section barely loads the first (R1C2 = 2.5 ns:
poles ~16 and ~6 ns). Ripple at y ~ 1.1 V x 1/(w^2 R1C1 R2C2) pk: ~3.5 mV p-p at 400 MHz.
DC average does not depend on R or C, so their mismatch costs no duty offset.} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {opin.sym} 500 0 0 0 {name=p2 lab=y}
C {iopin.sym} -200 100 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
T {R1 ~50 kohm: loads out/outb with only ~16 uW} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 120 0 0 {name=C1 W=9.8 L=9.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {C1 ~200 fF: R1C1 = 10 ns} 130 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 90 0 0 {name=l4 lab=m}
C {lab_pin.sym} 100 150 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
T {R2 ~200 kohm} 330 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=l6 lab=m}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=y}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 120 0 0 {name=C2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {C2 ~35 fF + the comparator's gate (~15 fF): R2C2 = 10 ns} 430 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 90 0 0 {name=l9 lab=y}
C {lab_pin.sym} 400 150 0 0 {name=l10 lab=vss}
