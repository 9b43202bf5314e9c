* tapdum: the taps' dummy loads, the input gates ck0 carries over its neighbours (sampler clock, pfd buffer).
.subckt tapdum ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd vss
XP1 o1 ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=1 $ 4.5 fF over a full edge at tt
XN1 o1 ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XP2 o2 ck2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=1
XN2 o2 ck2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XP3 o3 ck3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=1
XN3 o3 ck3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XP4 o4 ck4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=1
XN4 o4 ck4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XP5 o5 ck5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=1
XN5 o5 ck5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XP6 o6 ck6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=1
XN6 o6 ck6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XP7 o7 ck7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=1
XN7 o7 ck7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
XP8 o8 ck8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=1 $ ck8: pfd fb and window already there; 2.5 fF
XN8 o8 ck8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.68 nf=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m=1
* each dummy's output carries the copied buffer's next gate and wire, estimated: left bare it rang
* past both rails on every tap edge and took twice the Newton iterations at ff_cold
cdo1 o1 vss 4f
cdo2 o2 vss 4f
cdo3 o3 vss 4f
cdo4 o4 vss 4f
cdo5 o5 vss 4f
cdo6 o6 vss 4f
cdo7 o7 vss 4f
cdo8 o8 vss 2f $ half-size dummy
.ends tapdum
