* dcc_trim: rx then dcc at 800 MHz, 40 % input duty; pulse width against code, pol = 0 and 1.
* One transient steps through 19 codes, 70 ns each (settle 60 ns, measure 8 cycles).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../blocks/rx.spice
.include ../blocks/dcc.spice
.param vsup=1.8
vdd vdd 0 {vsup}
vdr vddr 0 {vsup}   $ rx supply, measured apart
vdc vddc 0 {vsup}   $ dcc supply, measured apart
* clock: 800 MHz, 80 ps edges, 500 ps high at mid-swing (40 %), 50 ohm source
vck cks 0 PULSE(0 {vsup} 1n 80p 80p 420p 1.25n)
rs cks ckin 50
xrx ckin ck vddr 0 rx
* div8 clock input: one small inverter
xl1p ckd8 ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1n ckd8 ck 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdcc ck out polp t6p t5p t4p t3p t2p t1p t0p vlo vtest vstart vddc 0 dcc
* delay line input stage: an inverter of ~1/2 um plus 5 fF
xl2p outb out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cl out 0 5f
* ladder outputs loaded as in the loop: comparator gates (~5 fF each)
cvlo vlo 0 5f
cvt vtest 0 5f
cvs vstart 0 5f
* control pins: PWL with 100 ps edges through 1 kohm
vpol pols 0 PWL(0 0 560n 0 560.1n {vsup})
rpol pols polp 1k
vt0 t0s 0 PWL(0 0 70n 0 70.1n {vsup} 140n {vsup} 140.1n 0 210n 0 210.1n {vsup} 280n {vsup} 280.1n 0 350n 0 350.1n {vsup} 420n {vsup} 420.1n 0 490n 0 490.1n {vsup} 560n {vsup} 560.1n 0 630n 0 630.1n {vsup} 700n {vsup} 700.1n 0 840n 0 840.1n {vsup} 910n {vsup} 910.1n 0 980n 0 980.1n {vsup} 1050n {vsup} 1050.1n 0 1120n 0 1120.1n {vsup} 1190n {vsup} 1190.1n 0 1260n 0 1260.1n {vsup})
rt0 t0s t0p 1k
vt1 t1s 0 PWL(0 0 140n 0 140.1n {vsup} 280n {vsup} 280.1n 0 420n 0 420.1n {vsup} 560n {vsup} 560.1n 0 700n 0 700.1n {vsup} 770n {vsup} 770.1n 0 910n 0 910.1n {vsup} 1050n {vsup} 1050.1n 0 1190n 0 1190.1n {vsup})
rt1 t1s t1p 1k
vt2 t2s 0 PWL(0 0 210n 0 210.1n {vsup} 280n {vsup} 280.1n 0 350n 0 350.1n {vsup} 560n {vsup} 560.1n 0 770n 0 770.1n {vsup} 1050n {vsup} 1050.1n 0 1120n 0 1120.1n {vsup})
rt2 t2s t2p 1k
vt3 t3s 0 PWL(0 0 210n 0 210.1n {vsup} 280n {vsup} 280.1n 0 350n 0 350.1n {vsup} 560n {vsup} 560.1n 0 980n 0 980.1n {vsup} 1050n {vsup} 1050.1n 0 1120n 0 1120.1n {vsup})
rt3 t3s t3p 1k
vt4 t4s 0 PWL(0 0 210n 0 210.1n {vsup} 280n {vsup} 280.1n 0 350n 0 350.1n {vsup} 560n {vsup} 560.1n 0 980n 0 980.1n {vsup} 1050n {vsup} 1050.1n 0 1120n 0 1120.1n {vsup})
rt4 t4s t4p 1k
vt5 t5s 0 PWL(0 0 210n 0 210.1n {vsup} 280n {vsup} 280.1n 0 350n 0 350.1n {vsup} 560n {vsup} 560.1n 0 770n 0 770.1n {vsup} 1050n {vsup} 1050.1n 0 1120n 0 1120.1n {vsup})
rt5 t5s t5p 1k
vt6 t6s 0 PWL(0 0 280n 0 280.1n {vsup} 560n {vsup} 560.1n 0 1050n 0 1050.1n {vsup})
rt6 t6s t6p 1k
.tran 25p 1330n 0 25p
.options method=trap 
.control
set num_threads=1
run
meas tran a0 avg v(out) from=60n to=70n
meas tran a1 avg v(out) from=130n to=140n
meas tran a2 avg v(out) from=200n to=210n
meas tran a3 avg v(out) from=270n to=280n
meas tran a4 avg v(out) from=340n to=350n
meas tran a5 avg v(out) from=410n to=420n
meas tran a6 avg v(out) from=480n to=490n
meas tran a7 avg v(out) from=550n to=560n
meas tran a8 avg v(out) from=620n to=630n
meas tran a9 avg v(out) from=690n to=700n
meas tran a10 avg v(out) from=760n to=770n
meas tran a11 avg v(out) from=830n to=840n
meas tran a12 avg v(out) from=900n to=910n
meas tran a13 avg v(out) from=970n to=980n
meas tran a14 avg v(out) from=1040n to=1050n
meas tran a15 avg v(out) from=1110n to=1120n
meas tran a16 avg v(out) from=1180n to=1190n
meas tran a17 avg v(out) from=1250n to=1260n
meas tran a18 avg v(out) from=1320n to=1330n
meas tran ain avg v(ckin) from=60n to=70n
meas tran arx avg v(ck) from=60n to=70n
meas tran vlo_v avg v(vlo) from=60n to=70n
meas tran vtest_v avg v(vtest) from=60n to=70n
meas tran vstart_v avg v(vstart) from=60n to=70n
meas tran idcc0 avg i(vdc) from=60n to=70n
meas tran idccall avg i(vdc) from=0 to=1330n
meas tran idcc37 avg i(vdc) from=900n to=910n
meas tran irx avg i(vdr) from=60n to=70n
let T = 1250
let vs = 1.8
let w = vector(19)
let w[0] = a0/vs*T
let w[1] = a1/vs*T
let w[2] = a2/vs*T
let w[3] = a3/vs*T
let w[4] = a4/vs*T
let w[5] = a5/vs*T
let w[6] = a6/vs*T
let w[7] = a7/vs*T
let w[8] = a8/vs*T
let w[9] = a9/vs*T
let w[10] = a10/vs*T
let w[11] = a11/vs*T
let w[12] = a12/vs*T
let w[13] = a13/vs*T
let w[14] = a14/vs*T
let w[15] = a15/vs*T
let w[16] = a16/vs*T
let w[17] = a17/vs*T
let w[18] = a18/vs*T
let win = ain/vs*T
echo "* high-pulse width at out (ps) from its mean over 8 cycles; s = change from code 0"
let s = w[0] - w[0]
let ww = w[0]
echo "pol 0 code 0: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[1]
let ww = w[1]
echo "pol 0 code 1: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[2]
let ww = w[2]
echo "pol 0 code 2: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[3]
let ww = w[3]
echo "pol 0 code 63: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[4]
let ww = w[4]
echo "pol 0 code 64: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[5]
let ww = w[5]
echo "pol 0 code 125: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[6]
let ww = w[6]
echo "pol 0 code 126: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[7]
let ww = w[7]
echo "pol 0 code 127: width_ps = $&ww s_ps = $&s"
let s = w[8] - w[8]
let ww = w[8]
echo "pol 1 code 0: width_ps = $&ww s_ps = $&s"
let s = w[9] - w[8]
let ww = w[9]
echo "pol 1 code 1: width_ps = $&ww s_ps = $&s"
let s = w[10] - w[8]
let ww = w[10]
echo "pol 1 code 2: width_ps = $&ww s_ps = $&s"
let s = w[11] - w[8]
let ww = w[11]
echo "pol 1 code 36: width_ps = $&ww s_ps = $&s"
let s = w[12] - w[8]
let ww = w[12]
echo "pol 1 code 37: width_ps = $&ww s_ps = $&s"
let s = w[13] - w[8]
let ww = w[13]
echo "pol 1 code 38: width_ps = $&ww s_ps = $&s"
let s = w[14] - w[8]
let ww = w[14]
echo "pol 1 code 63: width_ps = $&ww s_ps = $&s"
let s = w[15] - w[8]
let ww = w[15]
echo "pol 1 code 64: width_ps = $&ww s_ps = $&s"
let s = w[16] - w[8]
let ww = w[16]
echo "pol 1 code 125: width_ps = $&ww s_ps = $&s"
let s = w[17] - w[8]
let ww = w[17]
echo "pol 1 code 126: width_ps = $&ww s_ps = $&s"
let s = w[18] - w[8]
let ww = w[18]
echo "pol 1 code 127: width_ps = $&ww s_ps = $&s"
let s_max_pol0_ps = w[0] - w[7]
let s_max_pol1_ps = w[18] - w[8]
let lsb_avg_ps = (s_max_pol0_ps + s_max_pol1_ps)/2/127
let st = vector(12)
let st[0] = abs(w[1] - w[0])
let st[1] = abs(w[2] - w[1])
let st[2] = abs(w[4] - w[3])
let st[3] = abs(w[6] - w[5])
let st[4] = abs(w[7] - w[6])
let st[5] = abs(w[9] - w[8])
let st[6] = abs(w[10] - w[9])
let st[7] = abs(w[12] - w[11])
let st[8] = abs(w[13] - w[12])
let st[9] = abs(w[15] - w[14])
let st[10] = abs(w[17] - w[16])
let st[11] = abs(w[18] - w[17])
let lsb_max_ps = vecmax(st)
let duty_in_pct = 100*win/T
let duty_rx_pct = 100*arx/vs
let duty_code0_pol0_pct = 100*w[0]/T
let duty_code0_pol1_pct = 100*w[8]/T
let dead_zone_ps = w[8] - w[0]
let code0_err_ps = w[0] - win
let target = T/2
let code50 = -1
if (w[8] <= target) & (w[9] > target)
  let code50 = 0 + (target - w[8])/(w[9] - w[8])*1
end
if (w[9] <= target) & (w[10] > target)
  let code50 = 1 + (target - w[9])/(w[10] - w[9])*1
end
if (w[10] <= target) & (w[11] > target)
  let code50 = 2 + (target - w[10])/(w[11] - w[10])*34
end
if (w[11] <= target) & (w[12] > target)
  let code50 = 36 + (target - w[11])/(w[12] - w[11])*1
end
if (w[12] <= target) & (w[13] > target)
  let code50 = 37 + (target - w[12])/(w[13] - w[12])*1
end
if (w[13] <= target) & (w[14] > target)
  let code50 = 38 + (target - w[13])/(w[14] - w[13])*25
end
if (w[14] <= target) & (w[15] > target)
  let code50 = 63 + (target - w[14])/(w[15] - w[14])*1
end
if (w[15] <= target) & (w[16] > target)
  let code50 = 64 + (target - w[15])/(w[16] - w[15])*61
end
if (w[16] <= target) & (w[17] > target)
  let code50 = 125 + (target - w[16])/(w[17] - w[16])*1
end
if (w[17] <= target) & (w[18] > target)
  let code50 = 126 + (target - w[17])/(w[18] - w[17])*1
end
let duty_pol1_code37_pct = 100*w[12]/T
let p_dcc_uw = -idcc0*vs*1e6
let p_dcc_code37_uw = -idcc37*vs*1e6
let p_dcc_run_uw = -idccall*vs*1e6
let p_rx_uw = -irx*vs*1e6
echo "s_max_pol0_ps = $&s_max_pol0_ps"
echo "s_max_pol1_ps = $&s_max_pol1_ps"
echo "lsb_avg_ps = $&lsb_avg_ps"
echo "lsb_max_ps = $&lsb_max_ps"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_rx_pct = $&duty_rx_pct"
echo "duty_code0_pol0_pct = $&duty_code0_pol0_pct"
echo "duty_code0_pol1_pct = $&duty_code0_pol1_pct"
echo "dead_zone_ps = $&dead_zone_ps"
echo "code0_err_ps = $&code0_err_ps"
echo "code50 = $&code50"
echo "duty_pol1_code37_pct = $&duty_pol1_code37_pct"
echo "vlo_v = $&vlo_v"
echo "vtest_v = $&vtest_v"
echo "vstart_v = $&vstart_v"
echo "p_dcc_uw = $&p_dcc_uw"
echo "p_dcc_code37_uw = $&p_dcc_code37_uw"
echo "p_dcc_run_uw = $&p_dcc_run_uw"
echo "p_rx_uw = $&p_rx_uw"
.endc
.end
