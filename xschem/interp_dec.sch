v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_dec: t_i = (n > i) for n = s2 s1 s0 (thermometer, static CMOS), tb_i = !t_i; s5b..s3b for the trees.} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=s5}
C {ipin.sym} -400 40 0 0 {name=p2 lab=s4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=s3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=s2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=s1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=s0}
C {opin.sym} -400 240 0 0 {name=p7 lab=s5b}
C {opin.sym} -400 280 0 0 {name=p8 lab=s4b}
C {opin.sym} -400 320 0 0 {name=p9 lab=s3b}
C {opin.sym} -400 360 0 0 {name=p10 lab=t0}
C {opin.sym} -400 400 0 0 {name=p11 lab=t1}
C {opin.sym} -400 440 0 0 {name=p12 lab=t2}
C {opin.sym} -400 480 0 0 {name=p13 lab=t3}
C {opin.sym} -400 520 0 0 {name=p14 lab=t4}
C {opin.sym} -400 560 0 0 {name=p15 lab=t5}
C {opin.sym} -400 600 0 0 {name=p16 lab=t6}
C {opin.sym} -400 640 0 0 {name=p17 lab=tb0}
C {opin.sym} -400 680 0 0 {name=p18 lab=tb1}
C {opin.sym} -400 720 0 0 {name=p19 lab=tb2}
C {opin.sym} -400 760 0 0 {name=p20 lab=tb3}
C {opin.sym} -400 800 0 0 {name=p21 lab=tb4}
C {opin.sym} -400 840 0 0 {name=p22 lab=tb5}
C {opin.sym} -400 880 0 0 {name=p23 lab=tb6}
C {iopin.sym} -400 920 0 0 {name=p24 lab=vdd}
C {iopin.sym} -400 960 0 0 {name=p25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPs5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l145 lab=s5}
C {lab_pin.sym} 20 -30 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l147 lab=s5b}
C {lab_pin.sym} 20 0 0 0 {name=l148 lab=vdd}
T {2/1 um, as the true select's interp_buf: a minimum inverter let the trees' edges kick the switch gates (interp-select-kick.md)} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNs5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l149 lab=s5}
C {lab_pin.sym} 280 -30 0 0 {name=l150 lab=s5b}
C {lab_pin.sym} 280 30 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPs4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l153 lab=s4}
C {lab_pin.sym} 540 -30 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l155 lab=s4b}
C {lab_pin.sym} 540 0 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNs4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l157 lab=s4}
C {lab_pin.sym} 800 -30 0 0 {name=l158 lab=s4b}
C {lab_pin.sym} 800 30 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPs3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l161 lab=s3}
C {lab_pin.sym} 1060 -30 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l163 lab=s3b}
C {lab_pin.sym} 1060 0 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNs3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l165 lab=s3}
C {lab_pin.sym} 1320 -30 0 0 {name=l166 lab=s3b}
C {lab_pin.sym} 1320 30 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP0a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l169 lab=s2}
C {lab_pin.sym} 20 170 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l171 lab=x01}
C {lab_pin.sym} 20 200 0 0 {name=l172 lab=vdd}
T {tb0 = NOR3(s2,s1,s0): n = 0} 40 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MP0b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l173 lab=s1}
C {lab_pin.sym} 280 170 0 0 {name=l174 lab=x01}
C {lab_pin.sym} 280 230 0 0 {name=l175 lab=x02}
C {lab_pin.sym} 280 200 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MP0c W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l177 lab=s0}
C {lab_pin.sym} 540 170 0 0 {name=l178 lab=x02}
C {lab_pin.sym} 540 230 0 0 {name=l179 lab=tb0}
C {lab_pin.sym} 540 200 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MN0a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l181 lab=s2}
C {lab_pin.sym} 800 170 0 0 {name=l182 lab=tb0}
C {lab_pin.sym} 800 230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MN0b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l185 lab=s1}
C {lab_pin.sym} 1060 170 0 0 {name=l186 lab=tb0}
C {lab_pin.sym} 1060 230 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN0c W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l189 lab=s0}
C {lab_pin.sym} 1320 170 0 0 {name=l190 lab=tb0}
C {lab_pin.sym} 1320 230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l193 lab=s2}
C {lab_pin.sym} 20 370 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l195 lab=x11}
C {lab_pin.sym} 20 400 0 0 {name=l196 lab=vdd}
T {tb1 = NOR2(s2,s1): n < 2} 40 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MP1b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l197 lab=s1}
C {lab_pin.sym} 280 370 0 0 {name=l198 lab=x11}
C {lab_pin.sym} 280 430 0 0 {name=l199 lab=tb1}
C {lab_pin.sym} 280 400 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MN1a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l201 lab=s2}
C {lab_pin.sym} 540 370 0 0 {name=l202 lab=tb1}
C {lab_pin.sym} 540 430 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MN1b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l205 lab=s1}
C {lab_pin.sym} 800 370 0 0 {name=l206 lab=tb1}
C {lab_pin.sym} 800 430 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MP2a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l209 lab=s1}
C {lab_pin.sym} 1060 370 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1060 430 0 0 {name=l211 lab=x21}
C {lab_pin.sym} 1060 400 0 0 {name=l212 lab=vdd}
T {tb2 = AOI21: !(s2 + s1 s0): n < 3} 1080 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MP2b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l213 lab=s0}
C {lab_pin.sym} 1320 370 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1320 430 0 0 {name=l215 lab=x21}
C {lab_pin.sym} 1320 400 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2c W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l217 lab=s2}
C {lab_pin.sym} 20 570 0 0 {name=l218 lab=x21}
C {lab_pin.sym} 20 630 0 0 {name=l219 lab=tb2}
C {lab_pin.sym} 20 600 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MN2a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l221 lab=s2}
C {lab_pin.sym} 280 570 0 0 {name=l222 lab=tb2}
C {lab_pin.sym} 280 630 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MN2b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l225 lab=s1}
C {lab_pin.sym} 540 570 0 0 {name=l226 lab=tb2}
C {lab_pin.sym} 540 630 0 0 {name=l227 lab=x22}
C {lab_pin.sym} 540 600 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MN2c W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l229 lab=s0}
C {lab_pin.sym} 800 570 0 0 {name=l230 lab=x22}
C {lab_pin.sym} 800 630 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l233 lab=s2}
C {lab_pin.sym} 1060 570 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 1060 630 0 0 {name=l235 lab=tb3}
C {lab_pin.sym} 1060 600 0 0 {name=l236 lab=vdd}
T {tb3 = !s2: n < 4} 1080 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l237 lab=s2}
C {lab_pin.sym} 1320 570 0 0 {name=l238 lab=tb3}
C {lab_pin.sym} 1320 630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP4a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l241 lab=s2}
C {lab_pin.sym} 20 770 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l243 lab=tb4}
C {lab_pin.sym} 20 800 0 0 {name=l244 lab=vdd}
T {tb4 = OAI21: !(s2 (s1 + s0)): n < 5} 40 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MP4b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l245 lab=s1}
C {lab_pin.sym} 280 770 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 280 830 0 0 {name=l247 lab=x41}
C {lab_pin.sym} 280 800 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MP4c W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l249 lab=s0}
C {lab_pin.sym} 540 770 0 0 {name=l250 lab=x41}
C {lab_pin.sym} 540 830 0 0 {name=l251 lab=tb4}
C {lab_pin.sym} 540 800 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MN4a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l253 lab=s2}
C {lab_pin.sym} 800 770 0 0 {name=l254 lab=tb4}
C {lab_pin.sym} 800 830 0 0 {name=l255 lab=x42}
C {lab_pin.sym} 800 800 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MN4b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l257 lab=s1}
C {lab_pin.sym} 1060 770 0 0 {name=l258 lab=x42}
C {lab_pin.sym} 1060 830 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MN4c W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l261 lab=s0}
C {lab_pin.sym} 1320 770 0 0 {name=l262 lab=x42}
C {lab_pin.sym} 1320 830 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP5a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l265 lab=s2}
C {lab_pin.sym} 20 970 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l267 lab=tb5}
C {lab_pin.sym} 20 1000 0 0 {name=l268 lab=vdd}
T {tb5 = NAND2(s2,s1): n < 6} 40 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MP5b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1000 0 0 {name=l269 lab=s1}
C {lab_pin.sym} 280 970 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 280 1030 0 0 {name=l271 lab=tb5}
C {lab_pin.sym} 280 1000 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MN5a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l273 lab=s2}
C {lab_pin.sym} 540 970 0 0 {name=l274 lab=tb5}
C {lab_pin.sym} 540 1030 0 0 {name=l275 lab=x51}
C {lab_pin.sym} 540 1000 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MN5b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l277 lab=s1}
C {lab_pin.sym} 800 970 0 0 {name=l278 lab=x51}
C {lab_pin.sym} 800 1030 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MP6a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 0 {name=l281 lab=s2}
C {lab_pin.sym} 1060 970 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 1060 1030 0 0 {name=l283 lab=tb6}
C {lab_pin.sym} 1060 1000 0 0 {name=l284 lab=vdd}
T {tb6 = NAND3(s2,s1,s0): n < 7} 1080 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MP6b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l285 lab=s1}
C {lab_pin.sym} 1320 970 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 1320 1030 0 0 {name=l287 lab=tb6}
C {lab_pin.sym} 1320 1000 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP6c W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l289 lab=s0}
C {lab_pin.sym} 20 1170 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l291 lab=tb6}
C {lab_pin.sym} 20 1200 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MN6a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=l293 lab=s2}
C {lab_pin.sym} 280 1170 0 0 {name=l294 lab=tb6}
C {lab_pin.sym} 280 1230 0 0 {name=l295 lab=x61}
C {lab_pin.sym} 280 1200 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MN6b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l297 lab=s1}
C {lab_pin.sym} 540 1170 0 0 {name=l298 lab=x61}
C {lab_pin.sym} 540 1230 0 0 {name=l299 lab=x62}
C {lab_pin.sym} 540 1200 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=MN6c W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1200 0 0 {name=l301 lab=s0}
C {lab_pin.sym} 800 1170 0 0 {name=l302 lab=x62}
C {lab_pin.sym} 800 1230 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MPt0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1200 0 0 {name=l305 lab=tb0}
C {lab_pin.sym} 1060 1170 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 1060 1230 0 0 {name=l307 lab=t0}
C {lab_pin.sym} 1060 1200 0 0 {name=l308 lab=vdd}
T {true selects: one inverter each} 1080 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MNt0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1200 0 0 {name=l309 lab=tb0}
C {lab_pin.sym} 1320 1170 0 0 {name=l310 lab=t0}
C {lab_pin.sym} 1320 1230 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPt1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l313 lab=tb1}
C {lab_pin.sym} 20 1370 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 20 1430 0 0 {name=l315 lab=t1}
C {lab_pin.sym} 20 1400 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=MNt1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1400 0 0 {name=l317 lab=tb1}
C {lab_pin.sym} 280 1370 0 0 {name=l318 lab=t1}
C {lab_pin.sym} 280 1430 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MPt2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1400 0 0 {name=l321 lab=tb2}
C {lab_pin.sym} 540 1370 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 540 1430 0 0 {name=l323 lab=t2}
C {lab_pin.sym} 540 1400 0 0 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=MNt2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1400 0 0 {name=l325 lab=tb2}
C {lab_pin.sym} 800 1370 0 0 {name=l326 lab=t2}
C {lab_pin.sym} 800 1430 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=MPt3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1400 0 0 {name=l329 lab=tb3}
C {lab_pin.sym} 1060 1370 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 1060 1430 0 0 {name=l331 lab=t3}
C {lab_pin.sym} 1060 1400 0 0 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MNt3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1400 0 0 {name=l333 lab=tb3}
C {lab_pin.sym} 1320 1370 0 0 {name=l334 lab=t3}
C {lab_pin.sym} 1320 1430 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPt4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l337 lab=tb4}
C {lab_pin.sym} 20 1570 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l339 lab=t4}
C {lab_pin.sym} 20 1600 0 0 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=MNt4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1600 0 0 {name=l341 lab=tb4}
C {lab_pin.sym} 280 1570 0 0 {name=l342 lab=t4}
C {lab_pin.sym} 280 1630 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MPt5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1600 0 0 {name=l345 lab=tb5}
C {lab_pin.sym} 540 1570 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 540 1630 0 0 {name=l347 lab=t5}
C {lab_pin.sym} 540 1600 0 0 {name=l348 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=MNt5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1600 0 0 {name=l349 lab=tb5}
C {lab_pin.sym} 800 1570 0 0 {name=l350 lab=t5}
C {lab_pin.sym} 800 1630 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=MPt6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1600 0 0 {name=l353 lab=tb6}
C {lab_pin.sym} 1060 1570 0 0 {name=l354 lab=vdd}
C {lab_pin.sym} 1060 1630 0 0 {name=l355 lab=t6}
C {lab_pin.sym} 1060 1600 0 0 {name=l356 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=MNt6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1600 0 0 {name=l357 lab=tb6}
C {lab_pin.sym} 1320 1570 0 0 {name=l358 lab=t6}
C {lab_pin.sym} 1320 1630 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1320 1600 0 0 {name=l360 lab=vss}
