* interp bench: the real line (vcdl, loaded as in the loop, its in from an inverter pair on a 50 ohm / 80 ps
* source) feeds interp, whose out drives the obuf into the 250 fF spine. The code steps 0..63 (3 cycles a
* code). Prints td_ps (ck0 -> ck8), each code's delay from ck0 (mod T), dnl_lsb over the 64 steps including
* 63 -> 0, monotonic, duty of ck0 and out at code 0, and the block's power.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/vcdl.spice
.include ../blocks/interp.spice
.include ../blocks/obuf.spice
.temp 27
* band 1 at 800 MHz; vctrl 0.60 V gave td_ps = 1172 (78 ps short, not yet T + 25 ps: ~0.54 V by K_DL, not run).
* 400 MHz: band 2
* (bt1 bt0) at ~0.57 V or band 3 at ~0.84 V (~312 ps a stage by the line bench's Td table; not measured here).
.param vdd=1.8 fin_mhz=800 duty_in=0.4 vctrl=0.60 bt2=0 bt1=0 bt0=1
.param T={1e-6/fin_mhz} ncyc=3 tc={ncyc*T} tstart=20n
Vdd vdd 0 {vdd}
Vdi vddi 0 {vdd}
Vdl vddl 0 {vdd}
Vck ckr 0 PULSE(0 {vdd} 0.2n 80p 80p {duty_in*T-80p} {T})
Rck ckr cks 50
* the corrector's output: two inverters, the last as dcc's (2/1 um)
XI1p c1n cks vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1n c1n cks 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2p cin c1n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2n cin c1n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin cin 0 2f
XL cin ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vctrl bt2 bt1 bt0 vddl 0 vcdl
* the taps' other loads in the loop: tapsamp D (two 0.5 um gates), pfd and tapsamp clock buffers, 8 fF route
.subckt ffd d vdd vss
XP vdd d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN vss d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
.subckt buf a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cy y vss 3f
.ends
XB0r ck0 r0 vdd 0 buf
XB0s ck0 s0x vdd 0 buf
XF1 ck1 vdd 0 ffd
XF2 ck2 vdd 0 ffd
XF3 ck3 vdd 0 ffd
XF4 ck4 vdd 0 ffd
XF5 ck5 vdd 0 ffd
XF6 ck6 vdd 0 ffd
XF7 ck7 vdd 0 ffd
XF8 ck8 vdd 0 ffd
XB8f ck8 f8 vdd 0 buf
Cr0 ck0 0 8f
Cr1 ck1 0 8f
Cr2 ck2 0 8f
Cr3 ck3 0 8f
Cr4 ck4 0 8f
Cr5 ck5 0 8f
Cr6 ck6 0 8f
Cr7 ck7 0 8f
Cr8 ck8 0 8f
* code: a binary count of s5..s0, one code every tc from tstart (PULSE = the count's PWL), through 1 kohm
Vs0 s0s 0 PULSE(0 {vdd} {tstart+1*tc} 100p 100p {1*tc-100p} {2*tc})
Vs1 s1s 0 PULSE(0 {vdd} {tstart+2*tc} 100p 100p {2*tc-100p} {4*tc})
Vs2 s2s 0 PULSE(0 {vdd} {tstart+4*tc} 100p 100p {4*tc-100p} {8*tc})
Vs3 s3s 0 PULSE(0 {vdd} {tstart+8*tc} 100p 100p {8*tc-100p} {16*tc})
Vs4 s4s 0 PULSE(0 {vdd} {tstart+16*tc} 100p 100p {16*tc-100p} {32*tc})
Vs5 s5s 0 PULSE(0 {vdd} {tstart+32*tc} 100p 100p {32*tc-100p} {64*tc})
Rs0 s0s s0 1k
Rs1 s1s s1 1k
Rs2 s2s s2 1k
Rs3 s3s s3 1k
Rs4 s4s s4 1k
Rs5 s5s s5 1k
Vb2 b2s 0 {bt2*vdd}
Vb1 b1s 0 {bt1*vdd}
Vb0 b0s 0 {bt0*vdd}
Rb2 b2s bt2 1k
Rb1 b1s bt1 1k
Rb0 b0s bt0 1k
Vc vcs 0 {vctrl}
Rc vcs vctrl 1k
XDUT ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s5 s4 s3 s2 s1 s0 bt2 bt1 bt0 vctrl out vddi 0 interp
* out into the obuf (its route 5 fF) and the 250 fF spine; outb's quarter-scale load
Cwint out 0 5f
XOB out ckout ckoutb vdd 0 obuf
Csp ckout 0 250f
Cspb ckoutb 0 60f
* timing constants for the .control block
Vtp tp 0 {T}
Vtc tcn 0 {tc}
Vts tsn 0 {tstart}
.option method=trap
.tran 5p {tstart+64*tc} 0 {T/50}
.control
set num_threads=1
run
let T = v(tp)[0]
let tsn0 = v(tsn)[0] - 4*T
let t0a = -1
let t8a = -1
meas tran t0a when v(ck0)=0.9 rise=1 from=$&tsn0
meas tran t8a when v(ck8)=0.9 rise=1 from=$&t0a
let td_ps = (t8a - t0a)*1e12
if t8a < t0a
  let td_ps = -1
end
echo td_ps = $&td_ps
* duty of ck0 and out at code 0 (the cycle before the first code step)
foreach nd ck0 out
  let r1 = -1
  let f1 = -1
  let r2 = -1
  meas tran r1 when v($nd)=0.9 rise=1 from=$&tsn0
  meas tran f1 when v($nd)=0.9 fall=1 from=$&r1
  meas tran r2 when v($nd)=0.9 rise=1 from=$&f1
  let okd = (r1 gt tsn0) and (f1 gt r1) and (r2 gt f1)
  let dty = okd*100*(f1 - r1)/(r2 - r1) - (1 - okd)
  echo duty_$nd = $&dty
end
let tc = v(tcn)[0]
let ts = v(tsn)[0]
let vh = 0.9
let d = vector(64)
let ok = 1
let c = 0
while c < 64
  let ta = ts + c*tc + T
  let tck = -1
  meas tran tck when v(ck0)=0.9 rise=1 from=$&ta
  let tout = -1
  if tck > 0
    meas tran tout when v(out)=0.9 rise=1 from=$&tck
  end
  if tout > 0
    let d[c] = tout - tck
  else
    let ok = 0
  end
  let dps = d[c]*1e12
  echo code $&c delay_ps = $&dps
  let c = c + 1
end
let lsb = T/64
let lsb_ps = lsb*1e12
let dnl = 0
let mono = 1
let c = 0
while c < 64
  let cn = c + 1
  if cn > 63
    let cn = 0
  end
  let st = d[cn] - d[c]
  if st < -T/2
    let st = st + T
  end
  if st > T/2
    let st = st - T
  end
  if st <= 0
    let mono = 0
  end
  let e = abs(st/lsb - 1)
  if e > dnl
    let dnl = e
  end
  let c = c + 1
end
meas tran iavg avg i(vdi) from=$&ts
let power_mw = -iavg*1.8*1000
if ok = 0
  echo measure failed: figures not valid
  let dnl = 99
  let mono = 0
end
echo lsb_ps = $&lsb_ps
echo dnl_lsb = $&dnl
echo monotonic = $&mono
echo power_mw = $&power_mw
.endc
.end
