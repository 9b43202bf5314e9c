* The line's tap loads for the drawn line alone (signoff/vcdl.toml): each block's input gates as kit
* devices, sized as blocks/pfd.spice, tapsamp.spice and interp.spice have them, with the next gate's
* load as a capacitor. Same pins as the blocks, so the line's level above takes them unchanged.

.subckt gate_in in vdd vss wp=1 wn=0.5 cl=1f
XP o in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN o in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Co o vss {cl}
.ends gate_in

.subckt pfd_load ref fb start up upb dn dnb vdd vss
xr ref vdd vss gate_in wp=2 wn=1 cl=2f      $ pfd_buf: into 1 / 0.5
xf fb  vdd vss gate_in wp=2 wn=1 cl=2f
.ends pfd_load

.subckt tapsamp_load clk ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 q1 q2 q3 q4 q5 q6 q7 q8 qe ql vdd vss
xc  clk vdd vss gate_in wp=1 wn=0.5 cl=17f   $ clkbuf: into 3 / 1.5, eight rank-1 gates, 6 fF spine
xwa clk vdd vss gate_in wp=0.84 wn=0.42 cl=4f   $ window ibuf: into a drv
xs1 ck1 vdd vss gate_in wp=0.5 wn=0.42 cl=1f    $ rank-1 data gates
xs2 ck2 vdd vss gate_in wp=0.5 wn=0.42 cl=1f
xs3 ck3 vdd vss gate_in wp=0.5 wn=0.42 cl=1f
xs4 ck4 vdd vss gate_in wp=0.5 wn=0.42 cl=1f
xs5 ck5 vdd vss gate_in wp=0.5 wn=0.42 cl=1f
xs6 ck6 vdd vss gate_in wp=0.5 wn=0.42 cl=1f
xs7 ck7 vdd vss gate_in wp=0.5 wn=0.42 cl=1f
xs8 ck8 vdd vss gate_in wp=0.5 wn=0.42 cl=1f
xwb ck8 vdd vss gate_in wp=0.84 wn=0.42 cl=4f
.ends tapsamp_load

.subckt interp_load ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s5 s4 s3 s2 s1 s0 bt2 bt1 bt0 vctrl out vdd vss
xt0 ck0 vdd vss gate_in wp=2 wn=0.84 cl=4f   $ tapinv: into two tree inputs
xt1 ck1 vdd vss gate_in wp=2 wn=0.84 cl=4f
xt2 ck2 vdd vss gate_in wp=2 wn=0.84 cl=4f
xt3 ck3 vdd vss gate_in wp=2 wn=0.84 cl=4f
xt4 ck4 vdd vss gate_in wp=2 wn=0.84 cl=4f
xt5 ck5 vdd vss gate_in wp=2 wn=0.84 cl=4f
xt6 ck6 vdd vss gate_in wp=2 wn=0.84 cl=4f
xt7 ck7 vdd vss gate_in wp=2 wn=0.84 cl=4f
.ends interp_load

.subckt tapdum_load ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd vss
xg1 ck1 vdd vss gate_in wp=2.4 wn=1.2 cl=4f     $ blocks/tapdum.spice
xg2 ck2 vdd vss gate_in wp=2.4 wn=1.2 cl=4f
xg3 ck3 vdd vss gate_in wp=2.4 wn=1.2 cl=4f
xg4 ck4 vdd vss gate_in wp=2.4 wn=1.2 cl=4f
xg5 ck5 vdd vss gate_in wp=2.4 wn=1.2 cl=4f
xg6 ck6 vdd vss gate_in wp=2.4 wn=1.2 cl=4f
xg7 ck7 vdd vss gate_in wp=2.4 wn=1.2 cl=4f
xg8 ck8 vdd vss gate_in wp=1.35 wn=0.68 cl=2f
.ends tapdum_load
