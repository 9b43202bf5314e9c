* line: vcdl loaded as in the loop. Td(ck0 -> ck8, rising) per band at vctrl 0.35..1.35 V from one
* staircase transient clocked at 400 MHz (full swing in every band), then four short runs at fin near
* Td = T: K_DL, tap spacing and power.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/vcdl.spice
.temp 27
.param vdd=1.8 fin_mhz=800
.param tck={1u/fin_mhz} tcks=2.5n tstep={12*tcks}
.csparam tck={tck}
.csparam tcks={tcks}
.csparam tstep={tstep}

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}                 $ the line's own supply, for its power
* clock (400 MHz for the staircase, fin for the lock runs), 50 ohm, 80 ps edges, through one inverter as the corrector's output stage
Vck ckr 0 pulse(0 {vdd} 0.2n 80p 80p {tcks/2-80p} {tcks})
Rck ckr cks 50
XIp cin cks vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIn cin cks 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vctrl held by a source: a staircase (12 cycles a step, measured from the 8th) in series with an offset the .control sets for the
* lock runs; band pins through 1 kohm from 100 ps PWL edges, also with an offset source each
Vvc vcs 0 pwl(0 0.35
+ {1*tstep} 0.35 {1*tstep+100p} 0.6   {2*tstep} 0.6 {2*tstep+100p} 0.85  {3*tstep} 0.85 {3*tstep+100p} 1.1
+ {4*tstep} 1.1 {4*tstep+100p} 1.35   {5*tstep} 1.35 {5*tstep+100p} 0.35
+ {6*tstep} 0.35 {6*tstep+100p} 0.6   {7*tstep} 0.6 {7*tstep+100p} 0.85  {8*tstep} 0.85 {8*tstep+100p} 1.1
+ {9*tstep} 1.1 {9*tstep+100p} 1.35   {10*tstep} 1.35 {10*tstep+100p} 0.35
+ {11*tstep} 0.35 {11*tstep+100p} 0.6 {12*tstep} 0.6 {12*tstep+100p} 0.85 {13*tstep} 0.85 {13*tstep+100p} 1.1
+ {14*tstep} 1.1 {14*tstep+100p} 1.35 {15*tstep} 1.35 {15*tstep+100p} 0.35
+ {16*tstep} 0.35 {16*tstep+100p} 0.6 {17*tstep} 0.6 {17*tstep+100p} 0.85 {18*tstep} 0.85 {18*tstep+100p} 1.1
+ {19*tstep} 1.1 {19*tstep+100p} 1.35 {20*tstep} 1.35 {20*tstep+100p} 0)
Vva vctrl vcs 0
*   band 0 (000) steps 0-4, band 1 (001) 5-9, band 2 (011) 10-14, band 3 (111) 15-19; step 20 band 0 at
*   vctrl 0, step 21 band 3 at vctrl 0
Vb0 b0s 0 pwl(0 0 {5*tstep} 0 {5*tstep+100p} {vdd} {20*tstep} {vdd} {20*tstep+100p} 0 {21*tstep} 0 {21*tstep+100p} {vdd})
Vb1 b1s 0 pwl(0 0 {10*tstep} 0 {10*tstep+100p} {vdd} {20*tstep} {vdd} {20*tstep+100p} 0 {21*tstep} 0 {21*tstep+100p} {vdd})
Vb2 b2s 0 pwl(0 0 {15*tstep} 0 {15*tstep+100p} {vdd} {20*tstep} {vdd} {20*tstep+100p} 0 {21*tstep} 0 {21*tstep+100p} {vdd})
Vba0 b0t b0s 0
Vba1 b1t b1s 0
Vba2 b2t b2s 0
Rb0 b0t bt0 1k
Rb1 b1t bt1 1k
Rb2 b2t bt2 1k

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
* ---------------- staircase ----------------
let tend0 = 22*tstep
tran 25p $&tend0 0 25p
let td = vector(20)
let tap = vector(9)
let i = 0
while i lt 22
  let ts = i*tstep + 7.5*tcks
  let t0 = -1
  meas tran t0 when v(ck0)=$&vh rise=1 from=$&ts
  let tprev = t0
  let ok = t0 gt 0
  foreach k 1 2 3 4 5 6 7 8
    let tk = -1
    meas tran tk when v(ck$k)=$&vh rise=1 from=$&tprev
    let ok = ok and (tk gt tprev) and (tk - tprev lt tcks)
    let tprev = tk
  end
  if i lt 20
    let td[i] = ok*(tprev - t0) - (1-ok)*1
  else
    let te = (i+1)*tstep
    let n8 = -1
    meas tran n8 when v(ck8)=$&vh rise=1 from=$&ts to=$&te
    let tog = n8 gt ts
    if i eq 20
      echo vctrl0_band0_toggles = $&tog
    else
      echo vctrl0_band3_toggles = $&tog
    end
  end
  let i = i + 1
end
echo "Td (ps) by band, vctrl = 0.35 0.6 0.85 1.1 1.35 V (-1e12 = no edge)"
let b = 0
while b lt 4
  let r0 = td[5*b]*1e12
  let r1 = td[5*b+1]*1e12
  let r2 = td[5*b+2]*1e12
  let r3 = td[5*b+3]*1e12
  let r4 = td[5*b+4]*1e12
  echo band $&b : $&r0 $&r1 $&r2 $&r3 $&r4
  let b = b + 1
end
let min_delay_ps = td[4]*1e12
let max_delay_ps = td[15]*1e12
echo min_delay_ps = $&min_delay_ps
echo max_delay_ps = $&max_delay_ps
* overlap of adjacent bands as a share of the narrower band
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
* ---------------- lock point ----------------
* band the search would keep: the highest band whose Td at vtest (1.25 V) is below T
let vt = 1.25
let bl = 0
let b = 0
while b lt 4
  let tdvt = td[5*b+3] + (td[5*b+4]-td[5*b+3])*(vt-1.1)/0.25
  if tdvt lt tck
    let bl = b
  end
  let b = b + 1
end
* vctrl where Td = T in that band, from the staircase
let vl = -1
let j = 0
while j lt 4
  let ta = td[5*bl+j]
  let tb = td[5*bl+j+1]
  if ta ge tck
    if tb lt tck
      let vl = 0.35 + 0.25*j + 0.25*(ta - tck)/(ta - tb)
    end
  end
  let j = j + 1
end
echo band_lock = $&bl
echo vctrl_lock_staircase = $&vl
if vl lt 0
  echo no band holds Td = T: spacing_err_ps not measured
  quit
end
* ---------------- four short runs at fin near Td = T: K_DL (runs 0, 1), then two secant steps to Td = T
* for spacing and power ----------------
* (vectors live in one plot: what the runs need is carried in variables)
set vls = "$&vl"
let ob0 = (bl gt 0)*vddc
let ob1 = (bl gt 1)*vddc
let ob2 = (bl gt 2)*vddc
alter @vba0[dc] = $&ob0
alter @vba1[dc] = $&ob1
alter @vba2[dc] = $&ob2
let twh = tck/2 - 80p
alter @vck[pulse] = [ 0 $&vddc 0.2n 80p 80p $&twh $&tck ]
set tend = "$&tck"
foreach run 0 1 2 3
  if $run eq 0
    let vrun = $vls
  end
  if $run eq 1
    let vrun = $vls + 0.05
  end
  if $run eq 2
    let kdl = ($tda - $tdb)/0.05
    let vrun = $vls + ($tda - tck)/kdl
    set kdls = "$&kdl"
  end
  if $run eq 3
    let k2 = ($tdc - $tdb)/($vrb - $vrc)
    let vrun = $vrc + ($tdc - tck)/k2
  end
  set vruns = "$&vrun"
  let dv = vrun - 0.35
  alter @vva[dc] = $&dv
  let tstop = 28*tck
  tran 25p $&tstop 0 25p
  let tfrom = 18*tck
  let t0 = -1
  meas tran t0 when v(ck0)=$&vh rise=1 from=$&tfrom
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
  let tdx = ok*(tprev - t0) - (1-ok)
  if $run eq 0
    set tda = "$&tdx"
  end
  if $run eq 1
    set tdb = "$&tdx"
    set vrb = "$vruns"
  end
  if $run eq 2
    set tdc = "$&tdx"
    set vrc = "$vruns"
  end
  let tdxp = tdx*1e12
  echo run $run vctrl = $vruns Td_ps = $&tdxp
end
let kdl_ns_per_v = $kdls*1e9
echo kdl_ns_per_v = $&kdl_ns_per_v
echo vctrl_lock = $vruns
echo td_at_lock_ps = $&tdxp
let err = 0
let k = 1
while k lt 9
  let e = abs(tap[k] - tap[k-1] - tck/8)*1e12
  echo spacing_k$&k = $&e
  if e gt err
    let err = e
  end
  let k = k + 1
end
echo spacing_err_ps = $&err
let tpa = 10*tck
let tpb = 26*tck
meas tran iavg avg i(vddl) from=$&tpa to=$&tpb
let power_mw = -iavg*vddc*1e3
echo power_mw = $&power_mw
.endc
.end
