* Behavioural stand-ins for the ten khutap blocks, with the blocks' own ports, written for the
* tests of the bench scripts (tests/test_loop_bench.py): the loop closed on these first, before
* any block was transistors. Ideal sources and XSPICE gates throughout: never part of the IP.
* Numbers are chosen to look like the plan at tt, 800 MHz: 156 ps a stage near vctrl 0.8 V in
* band 1, K_DL ~1.25 ns/V, Icp 100 uA, C_loop 2 pF.

.model kb_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model kb_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model kb_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p ic=0)
.model kb_tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p ic=0)
.model kb_and d_and(rise_delay=100p fall_delay=20p)
.model kb_or d_or(rise_delay=5p fall_delay=5p)
.model kb_inv d_inverter(rise_delay=5p fall_delay=5p)
.model kb_one d_pullup
.model kb_d15 d_buffer(rise_delay=15p fall_delay=15p)
.model kb_zero d_pulldown

* A sharp buffer with a 10 ps output pole.
.subckt kb_buf in out vss
b1 n1 vss v = {vdd}*(0.5+0.5*tanh(40*(v(in)-{vdd}/2)))
r1 n1 out 1k
c1 out vss 10f
.ends kb_buf

.subckt rx in out vdd vss
x1 in out vss kb_buf
.ends rx

.subckt dcc_ref vlo vtest vstart vdd vss
r1 vdd vstart 45k
r2 vstart vtest 10k
r3 vtest vlo 85k
r4 vlo vss 40k
.ends dcc_ref
.subckt dcc in out pol t7 t6 t5 t4 t3 t2 t1 t0 vdd vss
x1 in out vss kb_buf
.ends dcc

* One line stage: a slew-limited node (I(vctrl, band) into 20 fF), then a sharp buffer.
.subckt kb_stage in out vctrl bt2 bt1 bt0 vss
b1 vss n i = 184u*(v(vctrl)+0.2)/((1+0.6*v(bt0)/{vdd})*(1+0.6*v(bt1)/{vdd})*(1+0.6*v(bt2)/{vdd}))*tanh(20*(v(in)-v(n)))
c1 n vss 20f
x1 n out vss kb_buf
.ends kb_stage

.subckt vcdl in ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vctrl bt2 bt1 bt0 vdd vss
x0 in ck0 vctrl bt2 bt1 bt0 vss kb_stage
x1 ck0 ck1 vctrl bt2 bt1 bt0 vss kb_stage
x2 ck1 ck2 vctrl bt2 bt1 bt0 vss kb_stage
x3 ck2 ck3 vctrl bt2 bt1 bt0 vss kb_stage
x4 ck3 ck4 vctrl bt2 bt1 bt0 vss kb_stage
x5 ck4 ck5 vctrl bt2 bt1 bt0 vss kb_stage
x6 ck5 ck6 vctrl bt2 bt1 bt0 vss kb_stage
x7 ck6 ck7 vctrl bt2 bt1 bt0 vss kb_stage
x8 ck7 ck8 vctrl bt2 bt1 bt0 vss kb_stage
.ends vcdl

* Tri-state PFD; start low holds both flops cleared; after start the first counted edge is fb
* (ref is held reset until fb arms it).
.subckt pfd ref fb start up upb dn dnb vdd vss
aadc [ref fb start] [dref dfb dstart] kb_adc
aone one kb_one
azero zero kb_zero
ainv dstart nstart kb_inv
aarm one dfb zero nstart armed narmed kb_dff
aup one dref zero rstup qup qupb kb_dff
adn one dfb zero rstdn qdn qdnb kb_dff
aand [qup qdn] rst kb_and
aor [rst narmed] rstup kb_or
aor2 [rst nstart] rstdn kb_or
adac [qup qupb qdn qdnb] [up upb dn dnb] kb_dac
.ends pfd

.subckt cp up upb dn dnb preset psel vtest vstart vctrl vdd vss
b1 vss vctrl i = 100u*(0.5+0.5*tanh(50*(v(up)-0.9))) - 100u*(0.5+0.5*tanh(50*(v(dn)-0.9)))
+ + 1m*(0.5+0.5*tanh(50*(v(preset)-0.9)))*((v(psel) > 0.9 ? v(vstart) : v(vtest)) - v(vctrl))
c1 vctrl vss 2p
.ends cp

.subckt tapsamp clk ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 q1 q2 q3 q4 q5 q6 q7 q8 qe ql vdd vss
aadc [clk ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8] [dclk d1 d2 d3 d4 d5 d6 d7 d8] kb_adc
azero zero kb_zero
a1 d1 dclk zero zero m1 n1 kb_dff
a2 d2 dclk zero zero m2 n2 kb_dff
a3 d3 dclk zero zero m3 n3 kb_dff
a4 d4 dclk zero zero m4 n4 kb_dff
a5 d5 dclk zero zero m5 n5 kb_dff
a6 d6 dclk zero zero m6 n6 kb_dff
a7 d7 dclk zero zero m7 n7 kb_dff
a8 d8 dclk zero zero m8 n8 kb_dff
ar1 m1 dclk zero zero o1 p1 kb_dff
ar2 m2 dclk zero zero o2 p2 kb_dff
ar3 m3 dclk zero zero o3 p3 kb_dff
ar4 m4 dclk zero zero o4 p4 kb_dff
ar5 m5 dclk zero zero o5 p5 kb_dff
ar6 m6 dclk zero zero o6 p6 kb_dff
ar7 m7 dclk zero zero o7 p7 kb_dff
ar8 m8 dclk zero zero o8 p8 kb_dff
* early and late: ck8 sampled 15 ps before and after ck0
ae8 d8 d8e kb_d15
alck dclk dclkl kb_d15
ae d8e dclk zero zero me ne kb_dff
al d8 dclkl zero zero ml nl kb_dff
are me dclk zero zero oe pe kb_dff
arl ml dclk zero zero ol pl kb_dff
adac [o1 o2 o3 o4 o5 o6 o7 o8 oe ol] [q1 q2 q3 q4 q5 q6 q7 q8 qe ql] kb_dac
.ends tapsamp

.subckt div8 clk rst_n out vdd vss
aadc [clk rst_n] [dclk drst_n] kb_adc
aone one kb_one
azero zero kb_zero
ainv drst_n rst kb_inv
a1 one dclk zero rst q1 n1 kb_tff
a2 one n1 zero rst q2 n2 kb_tff
a3 one n2 zero rst q3 n3 kb_tff
adac [q3] [out] kb_dac
.ends div8

.subckt interp ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s5 s4 s3 s2 s1 s0 bt2 bt1 bt0 vctrl out vdd vss
x1 ck0 out vss kb_buf
.ends interp

.subckt obuf in out outb vdd vss
b1 n1 vss v = {vdd}*(0.5+0.5*tanh(40*(v(in)-{vdd}/2)))
r1 n1 out 100
b2 n2 vss v = {vdd}*(0.5-0.5*tanh(40*(v(in)-{vdd}/2)))
r2 n2 outb 400
c2 outb vss 62f
.ends obuf

.subckt dutydet out outb vctrl vlo vstart wsel strobe ddec vdec vdd vss
* the detector's filters, two poles each as the block's; the calibration reads them
r1 out m 50k
c1 m vss 200f
r2 m fo 200k
c2 fo vss 35f
r3 outb mb 50k
c3 mb vss 200f
r4 mb fob 200k
c4 fob vss 35f
b1 ddec vss v = 0
b2 vdec vss v = {vdd}*(0.5+0.5*tanh(40*(v(vctrl)-(v(wsel) > {vdd}/2 ? v(vstart) : v(vlo)))))
.ends dutydet

.subckt tapdum ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd vss
c1 ck1 vss 4.5f
c2 ck2 vss 4.5f
c3 ck3 vss 4.5f
c4 ck4 vss 4.5f
c5 ck5 vss 4.5f
c6 ck6 vss 4.5f
c7 ck7 vss 4.5f
c8 ck8 vss 2.5f
.ends tapdum
