* tapsamp bench: 800 MHz taps from 50 ohm, 80 ps edges, each through a tap inverter
.param fin=800e6 T={1/fin} duty=0.5 t0=200p dly=0 e0=-45p
.options klu method=trap

* line tap stand-in: 50 ohm source, 80 ps edges, then an inverter
.subckt drv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drv
* next stage on each q: an inv_1-sized logic input and 5 fF of route
.subckt lgc a vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
C1 a vss 5f
.ends lgc

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
* source k falls at t0 + k*T/8: tap k rises then, high for duty*T
* ck8 runs at T + dly: its edge against ck0 moves dly a cycle, from e0 (window sweep)
V0 s0 0 PULSE({vdd} 0 {t0}          80p 80p {duty*T-80p} {T})
V1 s1 0 PULSE({vdd} 0 {t0+1*T/8}    80p 80p {duty*T-80p} {T})
V2 s2 0 PULSE({vdd} 0 {t0+2*T/8}    80p 80p {duty*T-80p} {T})
V3 s3 0 PULSE({vdd} 0 {t0+3*T/8}    80p 80p {duty*T-80p} {T})
V4 s4 0 PULSE({vdd} 0 {t0+4*T/8}    80p 80p {duty*T-80p} {T})
V5 s5 0 PULSE({vdd} 0 {t0+5*T/8}    80p 80p {duty*T-80p} {T})
V6 s6 0 PULSE({vdd} 0 {t0+6*T/8}    80p 80p {duty*T-80p} {T})
V7 s7 0 PULSE({vdd} 0 {t0+7*T/8}    80p 80p {duty*T-80p} {T})
V8 s8 0 PULSE({vdd} 0 {t0+e0*(dly>0)}  80p 80p {duty*T-80p} {T+dly})
R0 s0 g0 50
R1 s1 g1 50
R2 s2 g2 50
R3 s3 g3 50
R4 s4 g4 50
R5 s5 g5 50
R6 s6 g6 50
R7 s7 g7 50
R8 s8 g8 50
XD0 g0 ck0 vdd 0 drv
XD1 g1 ck1 vdd 0 drv
XD2 g2 ck2 vdd 0 drv
XD3 g3 ck3 vdd 0 drv
XD4 g4 ck4 vdd 0 drv
XD5 g5 ck5 vdd 0 drv
XD6 g6 ck6 vdd 0 drv
XD7 g7 ck7 vdd 0 drv
XD8 g8 ck8 vdd 0 drv
* tap routes, as in khutap_analog
Cw0 ck0 0 8f
Cw1 ck1 0 8f
Cw2 ck2 0 8f
Cw3 ck3 0 8f
Cw4 ck4 0 8f
Cw5 ck5 0 8f
Cw6 ck6 0 8f
Cw7 ck7 0 8f
Cw8 ck8 0 8f

XDUT ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 q1 q2 q3 q4 q5 q6 q7 q8 qe ql vdut 0 tapsamp
XL1 q1 vdd 0 lgc
XL2 q2 vdd 0 lgc
XL3 q3 vdd 0 lgc
XL4 q4 vdd 0 lgc
XL5 q5 vdd 0 lgc
XL6 q6 vdd 0 lgc
XL7 q7 vdd 0 lgc
XL8 q8 vdd 0 lgc
XLE qe vdd 0 lgc
XLL ql vdd 0 lgc

.control
set num_threads=1
* pattern at e = 0: tap k reads 1 exactly when k > 8(1 - D)
let power_mw = -1
foreach d 40 50 60
  alterparam duty=$d/100
  alterparam dly=0
  reset
  tran 5p 20n 0 5p uic
  let vh = v(vdd)[0]
  let ok = 1
  let tck = -1
  let vm = vh/2
  meas tran tck when v(ck0)=$&vm rise=10
  if tck lt 0
    let ok = 0
  end
  foreach k 1 2 3 4 5 6 7 8
    let lo = -1
    let hi = -1
    meas tran lo min v(q$k) from=10n to=20n
    meas tran hi max v(q$k) from=10n to=20n
    let want = ($k gt 8*(1-$d/100))
    if want
      let ok = ok and (lo gt 0.8*vh)
    else
      let ok = ok and (hi lt 0.2*vh) and (hi gt -0.1)
    end
    echo "duty $d: q$k low $&lo high $&hi want $&want"
  end
  echo "pattern_ok_$d = $&ok"
  if $d = 50
    let ia = 1
    meas tran ia avg i(Vdut) from=10n to=20n
    if ia lt 0
      let power_mw = -1e3*ia*vh
    end
  end
end
echo "power_mw = $&power_mw"
* window: ck8 slides de a cycle from e0; e at which qe falls and ql falls
alterparam duty=0.5
alterparam dly=1.5p
reset
tran 5p 80n 0 5p uic
let tqe = -1
let tql = -1
let vm = v(vdd)[0]/2
meas tran tqe when v(qe)=$&vm fall=1 td=2n
meas tran tql when v(ql)=$&vm fall=1 td=2n
let ok = (tqe gt 0) and (tql gt 0)
if ok
  let nqe = floor((tqe - 200p)/1.25n)
  let nql = floor((tql - 200p)/1.25n)
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  let w0 = 200p + nqe*1.25n - 300p
  let w1 = 200p + nql*1.25n - 300p
  meas tran ta when v(ck0)=$&vm rise=1 td=$&w0
  meas tran tb when v(ck8)=$&vm rise=1 td=$&w0
  meas tran tc when v(ck0)=$&vm rise=1 td=$&w1
  meas tran td when v(ck8)=$&vm rise=1 td=$&w1
  if (ta gt 0) and (tb gt 0) and (tc gt 0) and (td gt 0)
    let window_early_ps = abs(1e12*(tb - ta))
    let window_late_ps = abs(1e12*(td - tc))
    echo "window_early_ps = $&window_early_ps"
    echo "window_late_ps = $&window_late_ps"
  end
else
  echo "window: qe or ql did not flip"
end
.endc
.end
