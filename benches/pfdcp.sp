* pfdcp bench: pfd into cp, ref and fb from 50 ohm, 80 ps edges, through tap inverters
.param per=1.25n phps=0 ph={phps*1e-12} vh=0.8 vs=0.8
.options klu method=trap

Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}
Vddx vddx 0 {vdd}
* ph = t(fb) - t(ref) at the pfd's pins
Vrs rs 0 pulse(0 {vdd} 200p 100p 100p {per/2-100p} {per})
Vfs fs 0 pulse(0 {vdd} {200p+ph} 100p 100p {per/2-100p} {per})
Rrs rs rs1 50
Rfs fs fs1 50
XPr ref rs1 vddx vddx sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNr ref rs1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPf fb fs1 vddx vddx sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNf fb fs1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwr ref 0 8f
Cwf fb 0 8f
* start high after 2.75 ns (logic driver: 1 kohm, 100 ps edge); preset off
Vst sts 0 pwl(0 0 2.75n 0 2.85n {vdd})
Rst sts start 1k
Vpr prs 0 0
Rpr prs preset 1k
Vps pss 0 0
Rps pss psel 1k
* ladder taps behind 30 kohm
Vvt vts 0 1.25
Rvt vts vtest 30k
Vvs vsts 0 1.35
Rvs vsts vstart 30k
XPFD ref fb start up upb dn dnb vddp 0 pfd
XCP up upb dn dnb preset psel vtest vstart vctrl vddc 0 cp
* vctrl held at vh through an ammeter: the charge per cycle into it
Vh hv 0 {vh}
Vhm hv vctrl 0
* DC currents: cpA up on (I_up); cpB up and down on (I_up - I_dn), output at vs
Vs sv 0 {vs}
VmA sv ca 0
VmB sv cb 0
XCPA vddx 0 0 vddx 0 0 vtest vstart ca vddx 0 cp
XCPB vddx 0 vddx 0 0 0 vtest vstart cb vddx 0 cp

.control
set num_threads=1
* up and down currents over 0.35 V..vstart
dc Vs 0.35 1.35 0.05
let iup = -i(VmA)
let idn = i(VmB) - i(VmA)
let mis = 100*(iup-idn)/((iup+idn)/2)
let mismatch_pct = vecmax(abs(mis))
let icp_ua = 1e6*iup[9]
let iup_lo_ua = 1e6*vecmin(iup)
let idn_lo_ua = 1e6*vecmin(idn)
echo "mismatch_pct = $&mismatch_pct"
echo "icp_ua = $&icp_ua"
echo "iup_min_ua = $&iup_lo_ua"
echo "idn_min_ua = $&idn_lo_ua"
* net charge per cycle, cycle 18 after start, at ph = -10 and +10 ps; its zero is the offset
setplot const
let offs = vector(3)
let nq = 0
let qa = 0
let j = 0
let reset_pulse_ps = -1
foreach v 0.35 0.8 1.35
  alterparam vh = $v
  alterparam phps = -10
  reset
  tran 2p 25n 0 2p
  let qa = 0
  meas tran qa integ i(Vhm) from=23.0n to=24.25n
  let const.qa = qa
  alterparam phps = 10
  reset
  tran 2p 25n 0 2p
  let qb = 0
  meas tran qb integ i(Vhm) from=23.0n to=24.25n
  let q1 = -1e15*const.qa
  let q2 = -1e15*qb
  let const.offs[const.j] = -10 - 20*q1/(q2 - q1)
  let const.nq = const.nq + (q2 gt q1)
  echo "vctrl $v: charge $&q1 fC at -10 ps, $&q2 fC at +10 ps"
  let const.j = const.j + 1
end
setplot const
print offs
if nq eq 3
  let offset_ps = vecmax(abs(offs))
  echo "offset_ps = $&offset_ps"
end
* pfd reset pulse at zero phase, vctrl 0.8 V, on the main switches' gates: upb low, dn high
alterparam vh = 0.8
alterparam phps = 0
reset
tran 2p 25n 0 2p
let wu = -1
let wd = -1
let vm = v(vddc)[0]/2
meas tran wu trig v(upb) val=$&vm fall=1 td=23.0n targ v(upb) val=$&vm rise=1 td=23.0n
meas tran wd trig v(dn) val=$&vm rise=1 td=23.0n targ v(dn) val=$&vm fall=1 td=23.0n
if (wu gt 0) and (wd gt 0)
  let reset_pulse_ps = 1e12*max(wu, wd)
  let pulse_asym_ps = 1e12*(wd - wu)
  echo "reset_pulse_ps = $&reset_pulse_ps"
  echo "pulse_dn_minus_up_ps = $&pulse_asym_ps"
end
let pc = 1
meas tran pc avg i(Vddc) from=20n to=25n
if pc lt 0
  let p_cp_uw = -1e6*pc*v(vddc)[0]
  echo "power_cp_uw = $&p_cp_uw"
end
.endc
.end
