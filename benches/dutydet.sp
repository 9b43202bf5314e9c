* dutydet bench: obuf into 250 fF, its out/outb into dutydet; duty 49/50/51/45/55 % at 800 MHz, 50 % at 400 MHz.
* Run from /work/main:  ngspice -b benches/dutydet.sp     (tt, 27 C, 1.8 V)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../blocks/obuf.spice
.include ../blocks/dutydet.spice
.param vsup=1.8 per=1250p duty=0.5 vlo=0.40 vstart=1.35
* clock: 50 ohm, 80 ps edges; duty measured at the 50 % points
* the source is low for duty*per: the inverter below (the interpolator's last stage) and the
* non-inverting obuf then give out a high time of duty*per
Vck ck0 0 pulse({vsup} 0 0 80p 80p {duty*per-80p} {per})
Rck ck0 ck 50
* the interpolator's last stage (2/4 um) drives obuf
Vdr vddr 0 {vsup}
Xpi in ck vddr vddr sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xni in ck 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdb vddb 0 {vsup}
Xob in out outb vddb 0 obuf
Cspine out 0 250f
Vdd vddd 0 {vsup}
Xdd out outb vctrl vlo vstart wsel strobe ddec vdec vddd 0 dutydet
* logic loads on ddec and vdec (a gate each)
Cld ddec 0 2f
Clv vdec 0 2f
* references through 1 kohm; vctrl on the 2 pF loop capacitor
Vlo vlo0 0 {vlo}
Rlo vlo0 vlo 1k
Vst vst0 0 {vstart}
Rst vst0 vstart 1k
Vvc vc0 0 pwl(0 0.41 180n 0.41 180.1n 0.39 260n 0.39 260.1n 1.36 340n 1.36 340.1n 1.34 420n 1.34 420.1n 0.90)
Rvc vc0 vctrl 1k
Cvc vctrl 0 2p
* wsel: 0, 0, 1, 1, 0, 1 for the strobes at 160, 240, 320, 400, 480, 560 ns
Vws ws0 0 pwl(0 0 260n 0 260.1n {vsup} 420n {vsup} 420.1n 0 500n 0 500.1n {vsup})
Rws ws0 wsel 1k
* strobe: 5 ns high every 80 ns from 160 ns (filters settled: > 8 x 16 ns dominant pole)
Vsb sb0 0 pulse(0 {vsup} 160n 100p 100p 5n 80n)
Rsb sb0 strobe 1k
.options method=trap
.control
set num_threads=1
* runs: input duty 49, 50, 51, 45, 55 % at 800 MHz; 50 % at 400 MHz (run 400)
foreach run 49 50 51 45 55 400
  if $run = 400
    let dd = 0.5
    let pp = 2500p
  else
    let dd = $run/100
    let pp = 1250p
  end
  let tstep = pp/200
  alterparam duty = $&dd
  alterparam per = $&pp
  reset
  tran $&tstep 600n 100n
  * guard: a failed .meas keeps its old value, so every measure starts from -1 and meas_ok says
  let r1 = -1
  let f1 = -1
  let r2 = -1
  let br1 = -1
  let bf1 = -1
  let br2 = -1
  let a20 = -1
  let a80 = -1
  let b80 = -1
  let b20 = -1
  let fo_avg = -1
  let fob_avg = -1
  let ib = 1
  let id = 1
  * ddec 20 ns after each of the 6 strobes; ddec_ones counts the ones
  let nd = 0
  let s = 0
  while s < 6
    let ts = 180n + s*80n
    meas tran dq find v(ddec) at=$&ts
    let nd = nd + (dq gt 0.9)
    let s = s + 1
  end
  * out's duty at vdd/2 and 20-80 % edges, outb's duty, one cycle after 150 ns
  meas tran r1 when v(out)=0.9 rise=1 td=150n
  let t0 = r1
  meas tran f1 when v(out)=0.9 fall=1 td=$&t0
  meas tran r2 when v(out)=0.9 rise=2 td=150n
  meas tran br1 when v(outb)=0.9 rise=1 td=150n
  let t1 = br1
  meas tran bf1 when v(outb)=0.9 fall=1 td=$&t1
  meas tran br2 when v(outb)=0.9 rise=2 td=150n
  meas tran a20 when v(out)=0.36 rise=1 td=150n
  meas tran a80 when v(out)=1.44 rise=1 td=150n
  meas tran b80 when v(out)=1.44 fall=1 td=150n
  meas tran b20 when v(out)=0.36 fall=1 td=150n
  meas tran c20 when v(outb)=0.36 rise=1 td=150n
  meas tran c80 when v(outb)=1.44 rise=1 td=150n
  meas tran d80 when v(outb)=1.44 fall=1 td=150n
  meas tran d20 when v(outb)=0.36 fall=1 td=150n
  * filter outputs over the 10 ns before the 2nd strobe: difference and ripple
  meas tran fo_avg avg v(xdd.fo) from=225n to=235n
  meas tran fob_avg avg v(xdd.fob) from=225n to=235n
  meas tran fo_pp pp v(xdd.fo) from=225n to=235n
  meas tran fob_pp pp v(xdd.fob) from=225n to=235n
  * supply power: obuf over 200 ns of whole cycles, dutydet over one strobe period
  meas tran ib avg i(vdb) from=200n to=400n
  meas tran id avg i(vdd) from=200n to=280n
  let out_duty_pct = 100*(f1-r1)/(r2-r1)
  let outb_duty_pct = 100*(bf1-br1)/(br2-br1)
  let filt_diff_mv = 1e3*(fo_avg - fob_avg)
  let det_duty_pct = 50 + 50*(fo_avg - fob_avg)/1.8
  let det_err_pct = det_duty_pct - out_duty_pct
  let ripple_mv = 1e3*max(fo_pp, fob_pp)
  let out_rise_ps = 1e12*(a80-a20)
  let out_fall_ps = 1e12*(b20-b80)
  let outb_rise_ps = 1e12*(c80-c20)
  let outb_fall_ps = 1e12*(d20-d80)
  let obuf_mw = -1e3*ib*1.8
  let dutydet_uw = -1e6*id*1.8
  let ok = (r1 gt 0) and (f1 gt 0) and (r2 gt 0) and (br1 gt 0) and (bf1 gt 0) and (br2 gt 0)
  let ok = ok and (a80 gt 0) and (b20 gt 0) and (fo_avg gt 0) and (fob_avg gt 0) and (ib lt 0)
  let ok = ok and (abs(r2 - r1 - pp) lt 1p)
  echo "run = $run  (input duty $&dd, period $&pp s)"
  echo "meas_ok_$run = $&ok"
  echo "ddec_ones_of_6_$run = $&nd"
  echo "out_duty_pct_$run = $&out_duty_pct"
  echo "outb_duty_pct_$run = $&outb_duty_pct"
  echo "filt_diff_mv_$run = $&filt_diff_mv"
  echo "det_err_pct_$run = $&det_err_pct"
  echo "ripple_mv_$run = $&ripple_mv"
  echo "out_rise_ps_$run = $&out_rise_ps"
  echo "out_fall_ps_$run = $&out_fall_ps"
  echo "outb_rise_ps_$run = $&outb_rise_ps"
  echo "outb_fall_ps_$run = $&outb_fall_ps"
  echo "obuf_mw_$run = $&obuf_mw"
  echo "dutydet_uw_$run = $&dutydet_uw"
end
* window, last run's stimulus (the same in every run): vdec 20 ns after each strobe, vlo = 0.40, vstart = 1.35
let s = 0
while s < 6
  let ts = 180n + s*80n
  meas tran vq find v(vdec) at=$&ts
  meas tran vc find v(vctrl) at=$&ts
  meas tran wq find v(wsel) at=$&ts
  let vq1 = vq gt 0.9
  let wq1 = wq gt 0.9
  echo "window: vctrl = $&vc wsel = $&wq1 vdec = $&vq1"
  let s = s + 1
end
* kick on vctrl (2 pF) from the window StrongARM at the 5th strobe
meas tran vk_pp pp v(vctrl) from=475n to=500n
let vctrl_kick_mv = 1e3*vk_pp
echo "vctrl_kick_mv = $&vctrl_kick_mv"
.endc
.end
