* line: vcdl loaded as in the loop, its input from an inverter pair (the corrector's output) on a 50 ohm / 80 ps
* source. Three parts, each run when its flag in .control is 1 (dotd, doduty, dolock):
*  td   - Td(ck0 -> ck8, rising) per band at vctrl 0.35 0.6 0.85 1.1 1.35 V, 400 MHz, 50 %: 25 ns a point, read
*         20 ns after each step (the bias settles in 10..20 ns); min/max delay, band overlap
*  duty - duty of ck0, ck4, ck8 per band at vctrl 1.35, vtest (1.24), 0.6 V, for 800 MHz 40 % and 60 % and
*         400 MHz 40 % (25 ns a point); -1 = the pulse did not reach that tap
*  lock - 800 MHz 50 %: the band the search keeps, vctrl where Td = T (two secant steps), K_DL, tap spacing, power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/vcdl.spice
.temp 27
.param vdd=1.8 tpt=25n
.csparam tpt={tpt}

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}                 $ the line's own supply, for its power
* clock: 50 ohm, 80 ps edges; period and width set by .control
Vck ckr 0 pulse(0 {vdd} 0.2n 80p 80p 1.17n 2.5n)
Rck ckr cks 50
* corrector's output: two inverters, the last as dcc's (2/1 um)
XI1p c1 cks vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1n c1 cks 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2p cin c1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2n cin c1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin cin 0 2f
* vctrl: a PWL of 100 ps steps (the points of one run, tpt apart), through 1 kohm; set by .control
Vvc vcs 0 pwl(0 0.35 1u 0.35)
Rvc vcs vctrl 1k
* band pins through 1 kohm; levels set by .control
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Rb0 b0s bt0 1k
Rb1 b1s bt1 1k
Rb2 b2s bt2 1k

XL cin ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vctrl bt2 bt1 bt0 vddl 0 vcdl

* loads in the loop. tapsamp D (ck1..ck8): two gates W 0.5 L 0.15
.subckt ffd d vdd vss
XP vdd d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN vss d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
* interp 8:1 mux input (ck0..ck7): an off transmission gate's drains, 1 um N + 2 um P
.subckt tgd d vdd vss
XP d vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN d vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* pfd ref/fb buffer and tapsamp clock buffer: one inverter 1/2 um
.subckt buf a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cy y vss 3f
.ends
XT0 ck0 vdd 0 tgd
XB0r ck0 r0 vdd 0 buf
XB0s ck0 s0 vdd 0 buf
XF1 ck1 vdd 0 ffd
XT1 ck1 vdd 0 tgd
XF2 ck2 vdd 0 ffd
XT2 ck2 vdd 0 tgd
XF3 ck3 vdd 0 ffd
XT3 ck3 vdd 0 tgd
XF4 ck4 vdd 0 ffd
XT4 ck4 vdd 0 tgd
XF5 ck5 vdd 0 ffd
XT5 ck5 vdd 0 tgd
XF6 ck6 vdd 0 ffd
XT6 ck6 vdd 0 tgd
XF7 ck7 vdd 0 ffd
XT7 ck7 vdd 0 tgd
XF8 ck8 vdd 0 ffd
XB8f ck8 f8 vdd 0 buf
* tap route, 5 fF each
Cr0 ck0 0 5f
Cr1 ck1 0 5f
Cr2 ck2 0 5f
Cr3 ck3 0 5f
Cr4 ck4 0 5f
Cr5 ck5 0 5f
Cr6 ck6 0 5f
Cr7 ck7 0 5f
Cr8 ck8 0 5f

.options method=trap
.csparam vh={vdd/2}
.csparam vddc={vdd}
.control
set num_threads=1
let dotd = 1
let doduty = 1
let dolock = 1
let tp = tpt
* ================= td =================
if dotd
let tck = 2.5n
let twh = tck/2 - 80p
alter @vck[pulse] = [ 0 $&vddc 0.2n 80p 80p $&twh $&tck ]
let vpts = vector(5)*0.25 + 0.35
let td = vector(20)
let b = 0
while b lt 4
  let l0 = (b gt 0)*vddc
  let l1 = (b gt 1)*vddc
  let l2 = (b gt 2)*vddc
  alter vb0 dc = $&l0
  alter vb1 dc = $&l1
  alter vb2 dc = $&l2
  let t1 = tp
  let t1e = tp + 100p
  let t2 = 2*tp
  let t2e = 2*tp + 100p
  let t3 = 3*tp
  let t3e = 3*tp + 100p
  let t4 = 4*tp
  let t4e = 4*tp + 100p
  alter @vvc[pwl] = [ 0 0.35 $&t1 0.35 $&t1e 0.6 $&t2 0.6 $&t2e 0.85 $&t3 0.85 $&t3e 1.1 $&t4 1.1 $&t4e 1.35 ]
  let tstop = 5*tp
  tran 25p $&tstop 0 25p
  let j = 0
  while j lt 5
    * the last full 400 MHz cycle of the point (>= 20 ns after its step)
    let ts = (j+1)*tp - 5n
    let t0 = -1
    meas tran t0 when v(ck0)=$&vh rise=1 from=$&ts
    let tprev = t0
    let ok = t0 gt ts
    foreach k 1 2 3 4 5 6 7 8
      let tk = -1
      meas tran tk when v(ck$k)=$&vh rise=1 from=$&tprev
      let ok = ok and (tk gt tprev) and (tk - tprev lt tck)
      let tprev = tk
    end
    let td[5*b+j] = ok*(tprev - t0) - (1-ok)*1
    let j = j + 1
  end
  destroy all
  let b = b + 1
end
echo "Td (ps) by band, vctrl = 0.35 0.6 0.85 1.1 1.35 V (400 MHz, 50 %; -1e12 = no edge)"
let b = 0
while b lt 4
  let r0 = td[5*b]*1e12
  let r1 = td[5*b+1]*1e12
  let r2 = td[5*b+2]*1e12
  let r3 = td[5*b+3]*1e12
  let r4 = td[5*b+4]*1e12
  echo td_band$&b = $&r0 $&r1 $&r2 $&r3 $&r4
  let b = b + 1
end
let min_delay_ps = td[4]*1e12
let max_delay_ps = td[15]*1e12
echo min_delay_ps = $&min_delay_ps
echo max_delay_ps = $&max_delay_ps
let ovl = 1e3
let b = 0
while b lt 3
  let wa = td[5*b] - td[5*b+4]
  let wb = td[5*b+5] - td[5*b+9]
  let wn = wa
  if wb lt wa
    let wn = wb
  end
  let o = 100*(td[5*b] - td[5*b+9])/wn
  echo overlap_b$&b = $&o
  if o lt ovl
    let ovl = o
  end
  let b = b + 1
end
echo overlap_pct = $&ovl
end
* ================= duty =================
if doduty
echo "duty (%) of ck0 ck4 ck8 by band at vctrl 1.35, 1.24, 0.6 V (-1 = pulse lost before that tap)"
foreach cond 1 2 3
  if $cond eq 1
    let tck = 1.25n
    let dty = 0.4
  end
  if $cond eq 2
    let tck = 1.25n
    let dty = 0.6
  end
  if $cond eq 3
    let tck = 2.5n
    let dty = 0.4
  end
  let twh = dty*tck - 80p
  alter @vck[pulse] = [ 0 $&vddc 0.2n 80p 80p $&twh $&tck ]
  let fmhz = 1e-6/tck
  let dpct = 100*dty
  let t1 = tp
  let t1e = tp + 100p
  let t2 = 2*tp
  let t2e = 2*tp + 100p
  alter @vvc[pwl] = [ 0 1.35 $&t1 1.35 $&t1e 1.24 $&t2 1.24 $&t2e 0.6 ]
  let b = 0
  while b lt 4
    let l0 = (b gt 0)*vddc
    let l1 = (b gt 1)*vddc
    let l2 = (b gt 2)*vddc
    alter vb0 dc = $&l0
    alter vb1 dc = $&l1
    alter vb2 dc = $&l2
    let tstop = 3*tp
    tran 25p $&tstop 0 25p
    let j = 0
    while j lt 3
      let ts = (j+1)*tp - 3*tck
      let te = (j+1)*tp
      let dk = vector(3)*0 - 1
      let i = 0
      foreach k 0 4 8
        let ta = -1
        let tb = -1
        let tc = -1
        meas tran ta when v(ck$k)=$&vh rise=1 from=$&ts to=$&te
        meas tran tb when v(ck$k)=$&vh fall=1 from=$&ta to=$&te
        meas tran tc when v(ck$k)=$&vh rise=1 from=$&tb to=$&te
        let ok = (ta gt ts) and (tb gt ta) and (tc gt tb)
        let dk[i] = ok*100*(tb - ta)/(tc - ta) - (1-ok)
        let i = i + 1
      end
      let vc = 1.35 - 0.11*(j gt 0) - 0.64*(j gt 1)
      let d0 = dk[0]
      let d4 = dk[1]
      let d8 = dk[2]
      echo duty f $&fmhz in $&dpct band $&b vctrl $&vc : ck0 $&d0 ck4 $&d4 ck8 $&d8
      let j = j + 1
    end
    destroy all
    let b = b + 1
  end
end
end
* ================= lock =================
if dolock
let tck = 1.25n
let twh = tck/2 - 80p
alter @vck[pulse] = [ 0 $&vddc 0.2n 80p 80p $&twh $&tck ]
* the band search (Td at vtest 1.24 V), then the kept band's Td = T point; one run a point, 30 ns each
let tdv = vector(4)
let b = 0
while b lt 4
  let l0 = (b gt 0)*vddc
  let l1 = (b gt 1)*vddc
  let l2 = (b gt 2)*vddc
  alter vb0 dc = $&l0
  alter vb1 dc = $&l1
  alter vb2 dc = $&l2
  alter @vvc[pwl] = [ 0 1.24 1u 1.24 ]
  tran 25p 30n 0 25p
  let t0 = -1
  meas tran t0 when v(ck0)=$&vh rise=1 from=25n
  let tprev = t0
  let ok = t0 gt 0
  foreach k 1 2 3 4 5 6 7 8
    let tk = -1
    meas tran tk when v(ck$k)=$&vh rise=1 from=$&tprev
    let ok = ok and (tk gt tprev) and (tk - tprev lt tck)
    let tprev = tk
  end
  let tdv[b] = ok*(tprev - t0) + (1-ok)*1
  let tdp = tdv[b]*1e12
  echo td_at_vtest_band$&b = $&tdp
  if b eq 0
    set tdb0 = "$&tdp"
  end
  if b eq 1
    set tdb1 = "$&tdp"
  end
  if b eq 2
    set tdb2 = "$&tdp"
  end
  if b eq 3
    set tdb3 = "$&tdp"
  end
  destroy all
  let b = b + 1
end
* the kept band: the last one shorter than T at vtest
let bl = 0
set tda = $tdb0
if $tdb1 lt 1250
  let bl = 1
  set tda = $tdb1
end
if $tdb2 lt 1250
  let bl = 2
  set tda = $tdb2
end
if $tdb3 lt 1250
  let bl = 3
  set tda = $tdb3
end
set bls = "$&bl"
echo band_lock = $bls
let l0 = (bl gt 0)*vddc
let l1 = (bl gt 1)*vddc
let l2 = (bl gt 2)*vddc
alter vb0 dc = $&l0
alter vb1 dc = $&l1
alter vb2 dc = $&l2
* the kept band's Td = T point: runs at 0.9 and 0.7 V, then one secant step
set va = 0.9
set vb = 0.7
foreach run 0 1 2
  if $run eq 0
    set vr = $va
  end
  if $run eq 1
    set vr = $vb
  end
  if $run eq 2
    let vn = $va + ($vb - $va)*(1250 - $tda)/($tdbb - $tda)
    set vr = "$&vn"
  end
  alter @vvc[pwl] = [ 0 $vr 1u $vr ]
  tran 25p 30n 0 25p
  let t0 = -1
  meas tran t0 when v(ck0)=$&vh rise=1 from=25n
  let tap = vector(9)
  let tap[0] = t0
  let tprev = t0
  let ok = t0 gt 0
  foreach k 1 2 3 4 5 6 7 8
    let tk = -1
    meas tran tk when v(ck$k)=$&vh rise=1 from=$&tprev
    let ok = ok and (tk gt tprev) and (tk - tprev lt tck)
    let tap[$k] = tk
    let tprev = tk
  end
  let tdx = (ok*(tprev - t0) - (1-ok))*1e12
  echo run $run vctrl = $vr Td_ps = $&tdx
  if $run eq 0
    set tda = "$&tdx"
  end
  if $run eq 1
    set tdbb = "$&tdx"
    let kdl = abs(($tdbb - $tda)/($vb - $va))/1000
    echo kdl_ns_per_v = $&kdl
  end
  if $run eq 2
    echo vctrl_lock = $vr
    echo td_at_lock_ps = $&tdx
    let err = 0
    let k = 1
    while k lt 9
      let e = abs(tap[k] - tap[k-1] - tck/8)*1e12
      if e gt err
        let err = e
      end
      let k = k + 1
    end
    echo spacing_err_ps = $&err
    meas tran iavg avg i(vddl) from=10n to=30n
    let power_mw = -iavg*vddc*1e3
    echo power_mw = $&power_mw
  end
  if $run lt 2
    destroy all
  end
end
end
.endc
.end
