* khutap_ctl in d_cosim (Icarus): strapped start in band 2, lock read through the bridges
vclk  clk  0 pulse(0 1.8 5n 0.1n 0.1n 4.9n 10n)
vrst  rst  0 pwl(0 0 30n 0 30.1n 1.8)
* taps in lock at 40 % duty: q6..q8 high; qe = 0, ql = 1; duty above 50 %
vq1   q1   0 0
vq2   q2   0 0
vq3   q3   0 0
vq4   q4   0 0
vq5   q5   0 0
vq6   q6   0 1.8
vq7   q7   0 1.8
vq8   q8   0 1.8
vqe   qe   0 0
vql   ql   0 1.8
vdd1  dd   0 1.8

* thresholds equal (a band between them passes X); every delay set
.model to_d  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_a  dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
.model dut   d_cosim simulation="ivlng" sim_args=["khutap_cosim"] delay=10p
.model inv   d_inverter(rise_delay=10p fall_delay=10p)

aadc [clk rst q1 q2 q3 q4 q5 q6 q7 q8 qe ql dd] [dclk drst dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dqe dql ddd] to_d
* vctrl inside the window: vdec = not wsel
awin dwsel dvdec inv
adut [dclk drst dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dqe dql ddd dvdec]
+ [dpol dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dbt2 dbt1 dbt0 ds5 ds4 ds3 ds2 ds1 ds0
+  dpreset dpsel dstart dwsel dstrobe dlocked dfail dnoband dst2 dst1 dst0] dut
adac [dpol dt7 dt0 dbt2 dbt1 dbt0 dpreset dstart dstrobe dlocked dst2 dst1 dst0]
+ [pol t7 t0 bt2 bt1 bt0 preset start strobe locked st2 st1 st0] to_a

.control
tran 0.1n 1u
let state = 4*v(st2)/1.8 + 2*v(st1)/1.8 + v(st0)/1.8
let band = v(bt2)/1.8 + v(bt1)/1.8 + v(bt0)/1.8
meas tran band_at_0 find band at=10n
meas tran band_at_100 find band at=100n
meas tran pol_at_100 find v(pol) at=100n
meas tran start_at_100 find v(start) at=100n
meas tran t_strobe when v(strobe)=0.9 rise=1
meas tran t_locked when v(locked)=0.9 rise=1
meas tran state_end find state at=1u
let ok = 0
if (band_at_0 > 1.9 & band_at_100 > 1.9 & band_at_100 < 2.1 & pol_at_100 > 0.9 & start_at_100 > 0.9 & t_locked > 0 & state_end > 4.9 & state_end < 5.1)
  let ok = 1
end
print ok
quit
.endc
.end
