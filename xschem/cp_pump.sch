v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp core: current-steering pump, replica, OTA and loop capacitor. Unit = 12.5 uA; main pair = 8 units = 100 uA. The OTA moves the NMOS bias so the replica/dump node vrep sits at vctrl: up and down match over vctrl.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=up}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=dnb}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reference diode, 1 unit: (vdd - Vsg)/R = 12.5 uA} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
T {res_high_po 0.35 x 24 um, ~26k} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=r1}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
T {second half: ~53k in all, (vdd - Vsg)/R = 12.5 uA} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l8 lab=r1}
C {lab_pin.sym} 400 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPM W=5 L=0.5 nf=1 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {up source, 8 units = 100 uA; L = 0.5 (>2L) for output resistance} 640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 620 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPU W=3.36 L=0.35 nf=1 mult=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 nrd=0.086 nrs=0.086 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {up switch, LVT (|Vt| ~0.5 V): fully on with sp near vdd - 0.3 V; a 1 V-Vt PMOS is not} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=upb}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=sp}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPD W=3.36 L=0.35 nf=1 mult=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 nrd=0.086 nrs=0.086 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {up dump switch: the twin of MPU} 1040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=up}
C {lab_pin.sym} 1020 -30 0 0 {name=l20 lab=sp}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=vrep}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MND W=3.36 L=0.35 nf=1 mult=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 nrd=0.086 nrs=0.086 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {down dump switch: the twin of MNU} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=dnb}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=vrep}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNU W=3.36 L=0.35 nf=1 mult=1 ad=0.974 as=0.974 pd=7.3 ps=7.3 nrd=0.086 nrs=0.086 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {down switch: 8 x 0.42 um; 3.36 x 0.35 as MPU: dn and upb see equal gate loads (equal pfd edges)} 240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 300 0 0 {name=l27 lab=dn}
C {lab_pin.sym} 220 270 0 0 {name=l28 lab=vctrl}
C {lab_pin.sym} 220 330 0 0 {name=l29 lab=sn}
C {lab_pin.sym} 220 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNM W=4 L=0.5 nf=1 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.072 nrs=0.072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {down sink, 8 units; wide for a low Vdsat: saturated down to vctrl = 0.35 V at ss_hot} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 420 270 0 0 {name=l32 lab=sn}
C {lab_pin.sym} 420 330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPRP W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica source, 1 unit} 640 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 620 270 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 620 330 0 0 {name=l37 lab=spr}
C {lab_pin.sym} 620 300 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MPRS W=0.42 L=0.35 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {replica of the on up switch: exactly 1/8 of MPU, so its Vsd tracks at low headroom} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l40 lab=spr}
C {lab_pin.sym} 820 330 0 0 {name=l41 lab=vrep}
C {lab_pin.sym} 820 300 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNRS W=0.42 L=0.35 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of the on down switch (1/8 of MNU)} 1040 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 300 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 270 0 0 {name=l44 lab=vrep}
C {lab_pin.sym} 1020 330 0 0 {name=l45 lab=snr}
C {lab_pin.sym} 1020 300 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNRP W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.072 nrs=0.072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica sink, 1 unit} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 20 570 0 0 {name=l48 lab=snr}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPB W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 unit into the vbn diode: the OTA trims it by +-half} 240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 600 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 220 570 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 220 600 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNB W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.072 nrs=0.072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vbn diode, 1 unit: low-impedance vbn, fast second pole} 440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 420 570 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 420 630 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPT W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {OTA tail, half unit = 6 uA} 640 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=vbp}
C {lab_pin.sym} 620 570 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l61 lab=ts}
C {lab_pin.sym} 620 600 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MA1 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {LVT pair, body on tail: works with input up to vtest at 1.71 V} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 600 0 0 {name=l63 lab=vrep}
C {lab_pin.sym} 820 570 0 0 {name=l64 lab=ts}
C {lab_pin.sym} 820 630 0 0 {name=l65 lab=oa}
C {lab_pin.sym} 820 600 0 0 {name=l66 lab=ts}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MA2 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {vrep above vctrl: more current into vbn: more down current} 1040 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 600 0 0 {name=l67 lab=vctrl}
C {lab_pin.sym} 1020 570 0 0 {name=l68 lab=ts}
C {lab_pin.sym} 1020 630 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 1020 600 0 0 {name=l70 lab=ts}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MA3 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {OTA load diode, long for match} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 900 0 0 {name=l71 lab=oa}
C {lab_pin.sym} 20 870 0 0 {name=l72 lab=oa}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MA4 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {OTA load mirror} 240 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 900 0 0 {name=l75 lab=oa}
C {lab_pin.sym} 220 870 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 220 930 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CREP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF on vrep: dominant pole of the match loop; holds the dump node steady} 440 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 0 0 {name=l79 lab=vrep}
C {lab_pin.sym} 400 930 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=CL model=cap_mim_m3_1 W=32 L=32 MF=2 spiceprefix=X}
T {loop capacitor: 2 x 32 x 32 um = 4.1 pF; bandwidth <= fin / 20 in band 3 at tt, 400 MHz (3.4 pF read fin / 17.7)} 640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 870 0 0 {name=l81 lab=vctrl}
C {lab_pin.sym} 600 930 0 0 {name=l82 lab=vss}
