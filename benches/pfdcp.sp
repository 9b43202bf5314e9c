* pfdcp: pfd and cp bench. Run from the project root: ngspice -b benches/pfdcp.sp
* Prints the reset pulse, pump currents and match over vctrl, net charge against phase error (sign, dead zone),
* the first counted edge after start, preset settling, and each block's power. Corner: tt, 27 C, 1.8 V.
* ss_hot: the same deck with the .lib section ss, .temp 105 and vdd=1.71.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include blocks/pfd.spice
.include blocks/cp.spice
.param vdd=1.8 per=1.25n phps=0 tr=80p ph={phps*1e-12}

* supplies: one source per block so each block's power reads apart
Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}
Vddx vddx 0 {vdd}

* clocks: 800 MHz, 50 ohm, 80 ps edges, each through an inverter like the line's tap.
* The inverters invert: a source falling edge is a pfd rising edge. ph = t(fb) - t(ref) at the pfd.
Vrs rs 0 pulse(0 {vdd} 200p {tr} {tr} {per/2-tr} {per})
Vfs fs 0 pulse(0 {vdd} {200p+ph} {tr} {tr} {per/2-tr} {per})
Rrs rs rs1 50
Rfs fs fs1 50
XPr ref rs1 vddx vddx sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNr ref rs1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPf fb fs1 vddx vddx sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNf fb fs1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwr ref 0 3f
Cwf fb 0 3f

* control pins through 1 kohm from PWL sources with 100 ps edges
Vst sts 0 pwl(0 0 2.75n 0 2.85n {vdd})
Rst sts start 1k
Vpr prs 0 0
Rpr prs preset 1k
Vps pss 0 0
Rps pss psel 1k

* ladder taps: Thevenin equivalents, tens of kohm
Vvt vts 0 1.25
Rvt vts vtest 30k
Vvs vsts 0 1.35
Rvs vsts vstart 30k

* device under test: pfd into cp, vctrl held at vh by a source through the pump (ammeter Vhm)
xpfd ref fb start up upb dn dnb vddp 0 pfd
xcp  up upb dn dnb preset psel vtest vstart vctrl vddc 0 cp
Vh  hv 0 0.8
Vhm hv vctrl 0

* static pump currents: cpA up on (I_up), cpB up and down on (I_up - I_dn), vctrl at vs. In cpB the replica
* loop sees what it sees in lock (both currents on vctrl, replica alone on vrep); in cpA only I_up is read.
Vs  sv 0 0.8
VmA sv ca 0
VmB sv cb 0
xcpA vddx 0 0 vddx 0 0 vtest vstart ca vddx 0 cp
xcpB vddx 0 vddx 0 0 0 vtest vstart cb vddx 0 cp

* preset: a free cp with the pump off; vctrl starts at 0.35 V
Vpp pps 0 pwl(0 0 20n 0 20.1n {vdd})
Rpp pps presetp 1k
Vpq pqs 0 pwl(0 0 420n 0 420.1n {vdd})
Rpq pqs pselp 1k
xcpP 0 vddx 0 vddx presetp pselp vtest vstart vcp vddx 0 cp
.ic v(vcp)=0.35

.control
set num_threads=1
option method=trap
* 1. static pump currents against vctrl (DC): cpA gives I_up, cpB gives I_up - I_dn
dc Vs 0.35 1.25 0.05
let iup = -i(VmA)
let idn = i(VmB) - i(VmA)
let mis = 100*(iup-idn)/((iup+idn)/2)
let iup_035_ua = 1e6*iup[0]
let iup_080_ua = 1e6*iup[9]
let iup_125_ua = 1e6*iup[18]
let idn_035_ua = 1e6*idn[0]
let idn_080_ua = 1e6*idn[9]
let idn_125_ua = 1e6*idn[18]
let mis_035_pct = mis[0]
let mis_080_pct = mis[9]
let mis_125_pct = mis[18]
let mis_max_pct = vecmax(abs(mis))
print iup_035_ua iup_080_ua iup_125_ua idn_035_ua idn_080_ua idn_125_ua
print mis_035_pct mis_080_pct mis_125_pct mis_max_pct

* 2. start: start rises at 2.8 ns, between an fb edge and the next ref edge; ref leads fb by 500 ps.
*    The first counted edge must be fb (dn first), and dn must win the next cycles too.
alterparam phps=500
reset
tran 2p 8n 0 10p
let t_up1 = -1
let t_dn1 = -1
let q_3cyc = 0
meas tran t_up1 when v(up)=0.9 rise=1 td=2.8n
meas tran t_dn1 when v(dn)=0.9 rise=1 td=2.8n
meas tran q_3cyc integ i(Vhm) from=3.0n to=6.75n
let first_fb = (t_dn1 gt 0) and (t_dn1 lt t_up1)
let t_dn1_ns = t_dn1*1e9
let t_up1_ns = t_up1*1e9
let q_start_3cyc_fc = -1e15*q_3cyc
print t_dn1_ns t_up1_ns first_fb q_start_3cyc_fc

* 3. net charge per cycle against phase error ph = t(fb) - t(ref), vctrl held at 0.8 V; pulse widths,
*    edge alignment and power at ph = 0 (the locked state). Charge is read in cycle 18 after start, once the
*    match loop has taken up the phase error (cp-dump-memory.md). Results are kept in the const plot.
setplot const
let ph_ps = vector(13)
let q_fc = vector(13)
let k = 0
let reset_up_ps = -1
let reset_dn_ps = -1
let skew_up_upb_ps = 0
let skew_dn_dnb_ps = 0
let p_pfd_uw = -1
let p_cp_uw = -1
foreach phv -100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100
  alterparam phps=$phv
  reset
  tran 2p 25n 0 10p
  let qc = 0
  meas tran qc integ i(Vhm) from=23.0n to=24.25n
  let const.q_fc[const.k] = -1e15*qc
  let const.ph_ps[const.k] = $phv
  if const.k eq 6
    let w_up = -1
    let w_dn = -1
    let t_u = 0
    let t_ub = 1
    let t_d = 0
    let t_db = 1
    let pp = 0
    let pc = 0
    meas tran w_up trig v(up) val=0.9 rise=1 td=23.0n targ v(up) val=0.9 fall=1 td=23.0n
    meas tran w_dn trig v(dn) val=0.9 rise=1 td=23.0n targ v(dn) val=0.9 fall=1 td=23.0n
    meas tran t_u when v(up)=0.9 rise=1 td=23.0n
    meas tran t_ub when v(upb)=0.9 fall=1 td=23.0n
    meas tran t_d when v(dn)=0.9 rise=1 td=23.0n
    meas tran t_db when v(dnb)=0.9 fall=1 td=23.0n
    meas tran pp avg i(Vddp) from=20n to=25n
    meas tran pc avg i(Vddc) from=20n to=25n
    let const.reset_up_ps = 1e12*w_up
    let const.reset_dn_ps = 1e12*w_dn
    let const.skew_up_upb_ps = 1e12*(t_ub-t_u)
    let const.skew_dn_dnb_ps = 1e12*(t_db-t_d)
    let const.p_pfd_uw = -1e6*pp*v(vddp)[0]
    let const.p_cp_uw = -1e6*pc*v(vddc)[0]
  end
  let const.k = const.k + 1
end
setplot const
print reset_up_ps reset_dn_ps skew_up_upb_ps skew_dn_dnb_ps p_pfd_uw p_cp_uw
echo "net charge into vctrl per cycle (fC) against ph = t(fb) - t(ref) (ps), vctrl = 0.8 V:"
print ph_ps q_fc
let q0_fc = q_fc[6]
let gain_fc_per_ps = (q_fc[12]-q_fc[0])/200
let monotonic = 1
let j = 1
while j lt 13
  if q_fc[j] le q_fc[j-1]
    let monotonic = 0
  end
  let j = j + 1
end
let dead_zone = 1 - monotonic
let spe_equiv_ps = -q0_fc/gain_fc_per_ps
print q0_fc gain_fc_per_ps dead_zone spe_equiv_ps

* 4. preset: a free cp, vctrl from 0.35 V; preset at 20 ns with psel = 0 (vtest), psel = 1 at 420 ns (vstart):
*    400 ns each (the sequence gives preset 400 cycles, 500 ns at 800 MHz). Settling = within 1 % of each step
*    (9 mV of 0.35 -> 1.25 V, 1 mV of 1.25 -> 1.35 V), from the preset or psel edge.
*    Clocks slowed to 1 us so the run is short; the pump in this copy is off.
alterparam per=1000n
alterparam phps=0
reset
tran 100p 820n 0 1n
let t1 = 1
let t2 = 1
meas tran t1 when v(vcp)=1.241 rise=1 td=20n
meas tran t2 when v(vcp)=1.349 rise=1 td=420n
let t_settle_vtest_ns = 1e9*(t1-20n)
let t_settle_vstart_ns = 1e9*(t2-420n)
meas tran v_at_420n find v(vcp) at=420n
meas tran v_at_820n find v(vcp) at=820n
let e_vtest_mv = 1000*(v_at_420n-1.25)
let e_vstart_mv = 1000*(v_at_820n-1.35)
print t_settle_vtest_ns e_vtest_mv t_settle_vstart_ns e_vstart_mv
.endc
.end
