* interp bench: eight taps T/8 apart (ideal sources, 50 ohm, 80 ps edges, each through an inverter), the code
* stepped 0..63 (3 cycles a code), out into an obuf-like load. Prints each code's delay from ck0 (mod T),
* dnl_lsb over the 64 steps including 63 -> 0, monotonic, and the block's power.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/interp.spice
.temp 27
* vctrl = 1.1 V in band 1 (bt0) puts a plain chain of vcdl_cell at ~160 ps a stage (T/8 at 800 MHz);
* at 400 MHz keep vctrl and take band 2 (bt1 bt0): ~340 ps a stage.
.param vdd=1.8 fin_mhz=800 vctrl=1.1 bt2=0 bt1=0 bt0=1
.param T={1e-6/fin_mhz} ncyc=3 tc={ncyc*T} tstart=5n
.subckt binv a y vdd vss w=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={2*w} nf=1 ad={0.58*w} as={0.58*w} pd={2*(2*w+0.29)} ps={2*(2*w+0.29)}
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
Vdd vdd 0 {vdd}
Vdi vddi 0 {vdd}
* taps: source k falls at k T/8, so ck_k rises there (after its inverter)
.param tph={T/8} tw={T/2-80p}
V0 g0s 0 PULSE({vdd} 0 {1n+0*tph} 80p 80p {tw} {T})
V1 g1s 0 PULSE({vdd} 0 {1n+1*tph} 80p 80p {tw} {T})
V2 g2s 0 PULSE({vdd} 0 {1n+2*tph} 80p 80p {tw} {T})
V3 g3s 0 PULSE({vdd} 0 {1n+3*tph} 80p 80p {tw} {T})
V4 g4s 0 PULSE({vdd} 0 {1n+4*tph} 80p 80p {tw} {T})
V5 g5s 0 PULSE({vdd} 0 {1n+5*tph} 80p 80p {tw} {T})
V6 g6s 0 PULSE({vdd} 0 {1n+6*tph} 80p 80p {tw} {T})
V7 g7s 0 PULSE({vdd} 0 {1n+7*tph} 80p 80p {tw} {T})
R0 g0s g0 50
R1 g1s g1 50
R2 g2s g2 50
R3 g3s g3 50
R4 g4s g4 50
R5 g5s g5 50
R6 g6s g6 50
R7 g7s g7 50
Xi0 g0 ck0 vdd 0 binv
Xi1 g1 ck1 vdd 0 binv
Xi2 g2 ck2 vdd 0 binv
Xi3 g3 ck3 vdd 0 binv
Xi4 g4 ck4 vdd 0 binv
Xi5 g5 ck5 vdd 0 binv
Xi6 g6 ck6 vdd 0 binv
Xi7 g7 ck7 vdd 0 binv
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
Vc vctrl 0 {vctrl}
XDUT ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s5 s4 s3 s2 s1 s0 bt2 bt1 bt0 vctrl out vddi 0 interp
* obuf-like load: its first inverter (2/4 um) and 5 fF
Xld out outb vdd 0 binv w=2
Cld out 0 5f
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
