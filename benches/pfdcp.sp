* pfdcp bench: pfd into cp, ref and fb from 50 ohm, 80 ps edges, through tap inverters
.param per=1.25n
.options klu method=trap

Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}
Vddx vddx 0 {vdd}
* references from the ladder at the corner's vdd (R25)
Vddr vddr 0 {vdd}
Xref vlo vtest vstart vddr 0 dcc_ref

* one leg: ph = t(fb) - t(ref) at the pfd's pins
.subckt pfdcp_leg vctrl vddc vtest vstart vddx vddp ph=0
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
XPFD ref fb start up upb dn dnb vddp 0 pfd
XCP up upb dn dnb preset psel vtest vstart vctrl vddc 0 cp
.ends pfdcp_leg

* seven legs in one transient (the corrector's block makes each run slow):
* -10 and +10 ps at vctrl 0.35 V, 0.8 V and vstart, zero phase at 0.8 V
* vctrl held through an ammeter: the charge per cycle into it
Vh1 h1 0 0.35
Vh2 h2 0 0.8
Eh3 h3 0 vstart 0 1
Vm1 h1 c1 0
Vm2 h1 c2 0
Vm3 h2 c3 0
Vm4 h2 c4 0
Vm5 h3 c5 0
Vm6 h3 c6 0
Vm7 h2 c7 0
X1 c1 vddc vtest vstart vddx vddp pfdcp_leg ph=-10p
X2 c2 vddc vtest vstart vddx vddp pfdcp_leg ph=10p
X3 c3 vddc vtest vstart vddx vddp pfdcp_leg ph=-10p
X4 c4 vddc vtest vstart vddx vddp pfdcp_leg ph=10p
X5 c5 vddc vtest vstart vddx vddp pfdcp_leg ph=-10p
X6 c6 vddc vtest vstart vddx vddp pfdcp_leg ph=10p
* zero-phase leg on its own supply: reset pulse and power
Vdd0 vdd0 0 {vdd}
X7 c7 vdd0 vtest vstart vddx vddp pfdcp_leg ph=0

* DC currents: cpA up on (I_up); cpB up and down on (I_up - I_dn), output at vs
Vs sv 0 0.8
VmA sv ca 0
VmB sv cb 0
XCPA vddx 0 0 vddx 0 0 vtest vstart ca vddx 0 cp
XCPB vddx 0 vddx 0 0 0 vtest vstart cb vddx 0 cp

.control
set num_threads=1
* the ladder, and Icp at 0.8 V
op
let vlo_v = v(vlo)
let vtest_v = v(vtest)
let vstart_v = v(vstart)
let icp_ua = -1e6*i(VmA)
let vdr = v(vddr)
* unordered references: no pump rows printed
set ladder = 0
set vst = 1.35
if (vlo_v gt 0.2) and (vtest_v gt vlo_v) and (vstart_v gt vtest_v) and (vstart_v lt vdr)
  set ladder = 1
  set vst = "$&vstart_v"
  echo "vlo_v = $&vlo_v"
  echo "vtest_v = $&vtest_v"
  echo "vstart_v = $&vstart_v"
  echo "icp_ua = $&icp_ua"
else
  echo "ladder out of order: vlo $&vlo_v vtest $&vtest_v vstart $&vstart_v"
end
* up and down currents over 0.35 V..vstart, vstart the last point
let stp = ($vst - 0.35)/20
let vend = $vst + stp/100
dc Vs 0.35 $&vend $&stp
let iup = -i(VmA)
let idn = i(VmB) - i(VmA)
let mis = 100*(iup-idn)/((iup+idn)/2)
let mismatch_pct = vecmax(abs(mis))
let iup_lo_ua = 1e6*vecmin(iup)
let idn_lo_ua = 1e6*vecmin(idn)
let vtop = vecmax(v(sv))
if ($ladder eq 1) and (abs(vtop - $vst) lt 1e-3)
  echo "mismatch_pct = $&mismatch_pct"
  echo "iup_min_ua = $&iup_lo_ua"
  echo "idn_min_ua = $&idn_lo_ua"
else
  echo "match sweep ends at $&vtop V, not vstart"
end
* net charge per cycle, cycle 18 after start, at -10 and +10 ps; its zero is the offset
tran 2p 25n 0 2p
let qa = vector(6)
let q = 0
meas tran q integ i(Vm1) from=23.0n to=24.25n
let qa[0] = q
let q = 0
meas tran q integ i(Vm2) from=23.0n to=24.25n
let qa[1] = q
let q = 0
meas tran q integ i(Vm3) from=23.0n to=24.25n
let qa[2] = q
let q = 0
meas tran q integ i(Vm4) from=23.0n to=24.25n
let qa[3] = q
let q = 0
meas tran q integ i(Vm5) from=23.0n to=24.25n
let qa[4] = q
let q = 0
meas tran q integ i(Vm6) from=23.0n to=24.25n
let qa[5] = q
let offs = vector(3)
let nq = 0
let j = 0
foreach v 0.35 0.8 $vst
  let q1 = -1e15*qa[2*j]
  let q2 = -1e15*qa[2*j+1]
  let offs[j] = -10 - 20*q1/(q2 - q1)
  let nq = nq + (q2 gt q1)
  echo "vctrl $v: charge $&q1 fC at -10 ps, $&q2 fC at +10 ps"
  let j = j + 1
end
echo "offset by vctrl, ps: $&offs"
if (nq eq 3) and ($ladder eq 1)
  let offset_ps = vecmax(abs(offs))
  echo "offset_ps = $&offset_ps"
end
* pfd reset pulse at zero phase, vctrl 0.8 V, on the main switches' gates: upb low, dn high
let wu = -1
let wd = -1
let vm = v(vdd0)[0]/2
meas tran wu trig v(x7.upb) val=$&vm fall=1 td=23.0n targ v(x7.upb) val=$&vm rise=1 td=23.0n
meas tran wd trig v(x7.dn) val=$&vm rise=1 td=23.0n targ v(x7.dn) val=$&vm fall=1 td=23.0n
if (wu gt 0) and (wd gt 0)
  let reset_pulse_ps = 1e12*max(wu, wd)
  let pulse_asym_ps = 1e12*(wd - wu)
  echo "reset_pulse_ps = $&reset_pulse_ps"
  echo "pulse_dn_minus_up_ps = $&pulse_asym_ps"
end
let pc = 1
meas tran pc avg i(Vdd0) from=20n to=25n
if pc lt 0
  let p_cp_uw = -1e6*pc*v(vdd0)[0]
  echo "power_cp_uw = $&p_cp_uw"
end
.endc
.end
