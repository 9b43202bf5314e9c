* vcdl: voltage-controlled delay line, input stage + 8 pseudo-differential current-starved stages, 4 cap bands.
* Taps: ck_k is the true rail of stage k (follows in); ckb_k is its complement. Rails alternate: ck_k is
* driven from ckb_(k-1) and ckb_k from ck_(k-1), each by one vcdl_cell; one vcdl_xc per stage ties them.
* Band thermometer bt2..bt0: 000 fastest .. 111 slowest. Higher vctrl = more current = shorter delay.
.include ../build/xschem/vcdl_bias.spice
.include ../build/xschem/vcdl_cell.spice
.include ../build/xschem/vcdl_xc.spice
.subckt vcdl in ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vctrl bt2 bt1 bt0 vdd vss
* bias: one V-to-I for all 18 cells
Xbias vctrl vbp vbn vdd vss vcdl_bias
* no decoupling on vbp/vbn: the 18 cells' and 9 cross-couples' starve gates (~1 pF on vbp) already hold them
* splitter: in -> inb (inverter) and in -> ind (always-on transmission gate), so both rails of the input stage
* start together. The gate's P is 4x its N: a rising edge passes mostly through the P, and at 0.5/0.5 ind rose
* 24 ps after inb fell (falls matched), which cut ~12 ps off every tap's high pulse (vcdl-pulse-narrowing.md)
XMsp inb in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 m=1
XMsn inb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 m=1
XMtp ind vss in vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMtn ind vdd in vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 m=1
* input stage: a copy of a line stage; ck0 follows in
X0t inb ck0 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X0c ind ckb0 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X0x ck0 ckb0 vbp vbn vdd vss vcdl_xc
* ck0 drives the pfd ref and tapsamp clock buffers (~5 um of gate more than a tap's flip-flop): the same
* extra gate on ckb0 keeps the input stage's rails crossing together, so stage 1 starts like the others
XM0dp vdd ckb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 m=1
XM0dn vss ckb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 m=1
* stages 1..8
X1t ckb0 ck1 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X1c ck0 ckb1 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X1x ck1 ckb1 vbp vbn vdd vss vcdl_xc
X2t ckb1 ck2 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X2c ck1 ckb2 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X2x ck2 ckb2 vbp vbn vdd vss vcdl_xc
X3t ckb2 ck3 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X3c ck2 ckb3 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X3x ck3 ckb3 vbp vbn vdd vss vcdl_xc
X4t ckb3 ck4 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X4c ck3 ckb4 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X4x ck4 ckb4 vbp vbn vdd vss vcdl_xc
X5t ckb4 ck5 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X5c ck4 ckb5 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X5x ck5 ckb5 vbp vbn vdd vss vcdl_xc
X6t ckb5 ck6 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X6c ck5 ckb6 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X6x ck6 ckb6 vbp vbn vdd vss vcdl_xc
X7t ckb6 ck7 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X7c ck6 ckb7 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X7x ck7 ckb7 vbp vbn vdd vss vcdl_xc
X8t ckb7 ck8 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X8c ck7 ckb8 vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
X8x ck8 ckb8 vbp vbn vdd vss vcdl_xc
* dummy stage 9: the gates of a cell's switching pair on each rail, so ck8/ckb8 see what ck1..ck7 see
XM9tp vdd ck8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 m=1
XM9tn vss ck8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 m=1
XM9cp vdd ckb8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 m=1
XM9cn vss ckb8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 m=1
* estimated wire loads: 20 um a stage-to-stage hop (2 fF); taps add their own route in the bench's load
Cw0 ck0 vss 2f
Cw1 ck1 vss 2f
Cw2 ck2 vss 2f
Cw3 ck3 vss 2f
Cw4 ck4 vss 2f
Cw5 ck5 vss 2f
Cw6 ck6 vss 2f
Cw7 ck7 vss 2f
Cw8 ck8 vss 2f
Cwb0 ckb0 vss 2f
Cwb1 ckb1 vss 2f
Cwb2 ckb2 vss 2f
Cwb3 ckb3 vss 2f
Cwb4 ckb4 vss 2f
Cwb5 ckb5 vss 2f
Cwb6 ckb6 vss 2f
Cwb7 ckb7 vss 2f
Cwb8 ckb8 vss 2f
.ends vcdl
