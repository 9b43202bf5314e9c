* dutydet bench: out/outb from 50 ohm, 80 ps edges; vctrl on the pump's C_loop
.param per=1.25n duty=0.5 vc0=0.41 ws=0 tsb=40n
.options klu method=trap

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
* out and outb: exact complements, out high for duty*per at the 50 % points
Vo so 0 pulse(0 {vdd} 0 100p 100p {duty*per-100p} {per})
Vob sob 0 pulse({vdd} 0 0 100p 100p {duty*per-100p} {per})
Ro so out 50
Rob sob outb 50
Cspine out 0 250f
Cspb outb 0 62f
* references from the ladder at the corner's vdd (R25)
Vddc vddc 0 {vdd}
Xref vlo vtest vstart vddc 0 dcc_ref
* logic drivers: 1 kohm, 100 ps edges; strobe 2 ns high at tsb and tsb + 20 ns
Vws ws0 0 {ws*vdd}
Rws ws0 wsel 1k
Vsb sb0 0 pulse(0 {vdd} {tsb} 100p 100p 2n 20n)
Rsb sb0 strobe 1k
XDUT out outb vctrl vlo vstart wsel strobe ddec vdec vdut 0 dutydet
* next stage: a logic gate on each decision
Cld ddec 0 2f
Clv vdec 0 2f
* vctrl: the pump idle (up, dn low), on its C_loop; the preset off
XCP 0 vdd 0 vdd 0 0 vtest vstart vctrl vdd 0 cp
* filters and vctrl start settled
.ic v(xdut.fo)={duty*vdd} v(xdut.xfo.m)={duty*vdd} v(xdut.fob)={(1-duty)*vdd} v(xdut.xfob.m)={(1-duty)*vdd} v(vctrl)={vc0}

.control
set num_threads=1
* duty: bisect the input duty at which ddec turns to 1 (second strobe)
setplot const
let lo = 0.49
let hi = 0.51
let nok = 0
let k = 0
while k lt 8
  let mid = (const.lo + const.hi)/2
  alterparam duty = $&mid
  reset
  tran 10p 64n 0 10p
  let q = -1
  meas tran q find v(ddec) at=63n
  if q lt 0
    let const.nok = const.nok + 1
  end
  if q gt v(vdd)[0]/2
    let const.hi = mid
  else
    let const.lo = mid
  end
  let const.k = const.k + 1
end
let ia = 1
meas tran ia avg i(Vdut) from=20n to=60n
if ia lt 0
  let power_uw = -1e6*ia*v(vdd)[0]
  echo "power_uw = $&power_uw"
end
setplot const
let offset_pct = abs(100*(lo + hi)/2 - 50)
if nok eq 0
  echo "offset_pct = $&offset_pct"
end
* ripple at 400 MHz, 50 %, on the filter outputs
alterparam per = 2.5n
alterparam duty = 0.5
reset
tran 20p 40n 0 20p
* the duty error the ripple of fo - fob makes, peak to peak
let pa = -1
let vd = v(xdut.fo) - v(xdut.fob)
meas tran pa pp vd from=35n to=40n
if pa gt 0
  let ripple_pct = 100*pa/(2*v(vdd)[0])
  echo "ripple_pct = $&ripple_pct"
end
* the ladder's references at this corner's vdd
let vlo_m = -1
let vstart_m = -1
meas tran vlo_m avg v(vlo) from=35n to=40n
meas tran vstart_m avg v(vstart) from=35n to=40n
set vlo_s = $&vlo_m
set vstart_s = $&vstart_m
* window: vctrl 10 mV either side of each reference; kick on vctrl and the decision
* strobes at 4 and 24 ns: the filters play no part here
alterparam per = 1.25n
alterparam tsb = 4n
setplot const
let vlo_v = $vlo_s
let vstart_v = $vstart_s
let nk = -8
if (vlo_v gt 0.2) and (vstart_v gt vlo_v)
  echo "vlo_v = $&vlo_v"
  echo "vstart_v = $&vstart_v"
  let nk = 0
else
  echo "no ladder references"
end
let kick = 0
let bad = 0
let want = 0
let vc = 0
foreach case 1 2 3 4
  setplot const
  if $case eq 1
    let vc = vlo_v + 0.01
    alterparam ws = 0
    let want = 1
  end
  if $case eq 2
    let vc = vlo_v - 0.01
    alterparam ws = 0
    let want = 0
  end
  if $case eq 3
    let vc = vstart_v + 0.01
    alterparam ws = 1
    let want = 1
  end
  if $case eq 4
    let vc = vstart_v - 0.01
    alterparam ws = 1
    let want = 0
  end
  alterparam vc0 = $&vc
  reset
  tran 10p 26n 0 10p
  let v0 = -1
  let vmax = -1
  let vmin = -1
  let dq = -1
  meas tran v0 avg v(vctrl) from=2n to=3.9n
  meas tran vmax max v(vctrl) from=3.9n to=26n
  meas tran vmin min v(vctrl) from=3.9n to=26n
  meas tran dq find v(vdec) at=25n
  if (v0 gt 0) and (vmin gt 0) and (dq gt -1)
    let const.nk = const.nk + 1
    let const.kick = max(const.kick, max(vmax - v0, v0 - vmin))
    let const.bad = const.bad + ((dq gt v(vdd)[0]/2) ne const.want)
    echo "case $case: vctrl $&v0, kick up $&vmax down $&vmin, vdec $&dq"
  end
end
setplot const
if nk eq 4
  let kick_mv = 1e3*kick
  echo "kick_mv = $&kick_mv"
  echo "window_errors = $&bad"
end
.endc
.end
