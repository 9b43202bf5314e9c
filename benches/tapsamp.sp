* tapsamp bench: real 8-phase set at 800 MHz (50 ohm, 80 ps edges, each through an inverter), 40 % and 60 % duty.
* Prints q1..q8 after settling against k > 8(1-D), the worst held levels, and the block's power.
.param vdd=1.8 fin=800e6 T={1/fin} duty=0.4 t0=200p
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../blocks/tapsamp.spice

* tap driver: stands in for the line's tap inverter (source 50 ohm, 80 ps edges, then this inverter)
.subckt drv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drv
* load on each q: one logic input (inverter the size of a sky130_fd_sc_hd inv_1) and 5 fF of route
.subckt lgc a vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
C1 a vss 5f
.ends lgc

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
* source k falls at t0 + k*T/8, so tap k rises then and stays high for duty*T (at 50 %)
V0 s0 0 PULSE({vdd} 0 {t0}          80p 80p {duty*T-80p} {T})
V1 s1 0 PULSE({vdd} 0 {t0+1*T/8}    80p 80p {duty*T-80p} {T})
V2 s2 0 PULSE({vdd} 0 {t0+2*T/8}    80p 80p {duty*T-80p} {T})
V3 s3 0 PULSE({vdd} 0 {t0+3*T/8}    80p 80p {duty*T-80p} {T})
V4 s4 0 PULSE({vdd} 0 {t0+4*T/8}    80p 80p {duty*T-80p} {T})
V5 s5 0 PULSE({vdd} 0 {t0+5*T/8}    80p 80p {duty*T-80p} {T})
V6 s6 0 PULSE({vdd} 0 {t0+6*T/8}    80p 80p {duty*T-80p} {T})
V7 s7 0 PULSE({vdd} 0 {t0+7*T/8}    80p 80p {duty*T-80p} {T})
V8 s8 0 PULSE({vdd} 0 {t0+8*T/8}    80p 80p {duty*T-80p} {T})
R0 s0 g0 50
R1 s1 g1 50
R2 s2 g2 50
R3 s3 g3 50
R4 s4 g4 50
R5 s5 g5 50
R6 s6 g6 50
R7 s7 g7 50
R8 s8 g8 50
XD0 g0 ck0 vdd 0 drv
XD1 g1 ck1 vdd 0 drv
XD2 g2 ck2 vdd 0 drv
XD3 g3 ck3 vdd 0 drv
XD4 g4 ck4 vdd 0 drv
XD5 g5 ck5 vdd 0 drv
XD6 g6 ck6 vdd 0 drv
XD7 g7 ck7 vdd 0 drv
XD8 g8 ck8 vdd 0 drv

XDUT ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 q1 q2 q3 q4 q5 q6 q7 q8 vdut 0 tapsamp
XL1 q1 vdd 0 lgc
XL2 q2 vdd 0 lgc
XL3 q3 vdd 0 lgc
XL4 q4 vdd 0 lgc
XL5 q5 vdd 0 lgc
XL6 q6 vdd 0 lgc
XL7 q7 vdd 0 lgc
XL8 q8 vdd 0 lgc

.control
set num_threads=1
option method=trap
foreach d 0.4 0.6
  alterparam duty=$d
  reset
  tran 5p 25n 0 25p
  let vh = 1.8
  let nbad = 0
  let hmin = vh
  let lmax = 0
  echo "duty = $d"
  foreach k 1 2 3 4 5 6 7 8
    meas tran qlo$k min v(q$k) from=12.5n to=25n
    meas tran qhi$k max v(q$k) from=12.5n to=25n
    let lo = qlo$k
    let hi = qhi$k
    let bit = 0
    if lo > vh/2
      let bit = 1
      if lo < hmin
        let hmin = lo
      end
    end
    if hi < vh/2
      if hi > lmax
        let lmax = hi
      end
    end
    let exp = 0
    if $k > 8*(1-$d)
      let exp = 1
    end
    if (lo > vh/2) ne (hi > vh/2)
      let nbad = nbad + 1
    end
    if bit ne exp
      let nbad = nbad + 1
    end
    print bit exp > /dev/null
    echo "q$k = $&bit   expected = $&exp"
  end
  meas tran iavg avg i(Vdut) from=12.5n to=25n
  let p_uw = -iavg*vh*1e6
  echo "pattern_errors = $&nbad"
  echo "q_high_min_v = $&hmin"
  echo "q_low_max_v = $&lmax"
  echo "power_uw = $&p_uw"
end
.endc
.end
