* div8 bench: clk from a 50 ohm source with 80 ps edges (the receiver's full-swing output), rst_n through 1 kohm
* with 100 ps edges, out into 10 fF (the logic). Prints out's frequency and duty at 100, 800 and 900 MHz in,
* out and the stage states held in reset, and the block's power.
.param fin=800e6 Tin={1/fin} trel={5*Tin} tra={45*Tin} trr={57*Tin}

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vck sck 0 PULSE(0 {vdd} {Tin/2} 80p 80p {Tin/2-80p} {Tin})
Rck sck clk 50
Vrst srst 0 PWL(0 0 {trel} 0 {trel+100p} {vdd} {tra} {vdd} {tra+100p} 0 {trr} 0 {trr+100p} {vdd})
Rrst srst rst_n 1k
XDUT clk rst_n out vdut 0 div8
Cl out 0 10f

.control
set num_threads=1
option method=trap
foreach f 100e6 800e6 900e6
  alterparam fin=$f
  reset
  let tin = 1/$f
  let tstop = 66*tin
  let tmax = tin/50
  tran $&tmax $&tstop 0 $&tmax
  let vh = v(vdd)[0]/2
  let vsup = v(vdd)[0]
  let tr2 = -1
  let tr3 = -1
  let tf2 = -1
  meas tran tr2 when v(out)=$&vh rise=2
  meas tran tr3 when v(out)=$&vh rise=3
  meas tran tf2 when v(out)=$&vh fall=2
  let fout = 0
  let duty = 0
  if (tr2 > 0) & (tr3 > tr2) & (tf2 > tr2)
    let fout = 1e-6/(tr3 - tr2)
    let duty = 100*(tf2 - tr2)/(tr3 - tr2)
  end
  let t1 = 47*tin
  let t2 = 57*tin
  meas tran outmax max v(out) from=$&t1 to=$&t2
  meas tran qamax max v(xdut.qa) from=$&t1 to=$&t2
  meas tran qbmax max v(xdut.qb) from=$&t1 to=$&t2
  meas tran qcmin min v(xdut.qc) from=$&t1 to=$&t2
  let t3 = 59*tin
  meas tran outafter max v(out) from=$&t3 to=$&tstop
  let t4 = 13*tin
  let t5 = 45*tin
  meas tran iavg avg i(Vdut) from=$&t4 to=$&t5
  let p_uw = -iavg*vsup*1e6
  let fin_mhz = $f/1e6
  echo "fin_mhz = $&fin_mhz"
  echo "fout_mhz = $&fout"
  echo "duty_pct = $&duty"
  echo "reset_out_max_v = $&outmax"
  echo "reset_qa_max_v = $&qamax"
  echo "reset_qb_max_v = $&qbmax"
  echo "reset_qc_min_v = $&qcmin"
  echo "after_release_out_max_v = $&outafter"
  echo "power_uw = $&p_uw"
end
.endc
.end
