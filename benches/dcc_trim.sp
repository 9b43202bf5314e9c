* dcc_trim: rx then dcc at 800 MHz, 40 % input duty; out high pulse against code at pol = 0 and 1.
* One transient, 48 steps of 40 ns (settle 30 ns, then the mean of v(out) over 8 cycles).
* Run from the project root: ngspice -b benches/dcc_trim.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include blocks/rx.spice
.include blocks/dcc.spice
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
vpol pols 0 PWL(0 0 960n 0 960.1n {vsup})
rpol pols polp 1k
vt0 t0s 0 PWL(0 0 40n 0 40.1n {vsup} 80n {vsup} 80.1n 0 120n 0 120.1n {vsup} 160n {vsup} 160.1n 0 200n 0 200.1n {vsup} 240n {vsup} 240.1n 0 280n 0 280.1n {vsup} 320n {vsup} 320.1n 0 360n 0 360.1n {vsup} 440n {vsup} 440.1n 0 480n 0 480.1n {vsup} 520n {vsup} 520.1n 0 560n 0 560.1n {vsup} 640n {vsup} 640.1n 0 680n 0 680.1n {vsup} 720n {vsup} 720.1n 0 760n 0 760.1n {vsup} 800n {vsup} 800.1n 0 840n 0 840.1n {vsup} 880n {vsup} 880.1n 0 920n 0 920.1n {vsup} 960n {vsup} 960.1n 0 1000n 0 1000.1n {vsup} 1040n {vsup} 1040.1n 0 1080n 0 1080.1n {vsup} 1120n {vsup} 1120.1n 0 1160n 0 1160.1n {vsup} 1200n {vsup} 1200.1n 0 1240n 0 1240.1n {vsup} 1280n {vsup} 1280.1n 0 1320n 0 1320.1n {vsup} 1400n {vsup} 1400.1n 0 1440n 0 1440.1n {vsup} 1480n {vsup} 1480.1n 0 1520n 0 1520.1n {vsup} 1600n {vsup} 1600.1n 0 1640n 0 1640.1n {vsup} 1680n {vsup} 1680.1n 0 1720n 0 1720.1n {vsup} 1760n {vsup} 1760.1n 0 1800n 0 1800.1n {vsup} 1840n {vsup} 1840.1n 0 1880n 0 1880.1n {vsup})
rt0 t0s t0p 1k
vt1 t1s 0 PWL(0 0 80n 0 80.1n {vsup} 160n {vsup} 160.1n 0 200n 0 200.1n {vsup} 240n {vsup} 240.1n 0 280n 0 280.1n {vsup} 320n {vsup} 320.1n 0 400n 0 400.1n {vsup} 440n {vsup} 440.1n 0 480n 0 480.1n {vsup} 520n {vsup} 520.1n 0 600n 0 600.1n {vsup} 640n {vsup} 640.1n 0 680n 0 680.1n {vsup} 720n {vsup} 720.1n 0 760n 0 760.1n {vsup} 800n {vsup} 800.1n 0 880n 0 880.1n {vsup} 960n {vsup} 960.1n 0 1040n 0 1040.1n {vsup} 1120n {vsup} 1120.1n 0 1160n 0 1160.1n {vsup} 1200n {vsup} 1200.1n 0 1240n 0 1240.1n {vsup} 1280n {vsup} 1280.1n 0 1360n 0 1360.1n {vsup} 1400n {vsup} 1400.1n 0 1440n 0 1440.1n {vsup} 1480n {vsup} 1480.1n 0 1560n 0 1560.1n {vsup} 1600n {vsup} 1600.1n 0 1640n 0 1640.1n {vsup} 1680n {vsup} 1680.1n 0 1720n 0 1720.1n {vsup} 1760n {vsup} 1760.1n 0 1840n 0 1840.1n {vsup})
rt1 t1s t1p 1k
vt2 t2s 0 PWL(0 0 160n 0 160.1n {vsup} 240n {vsup} 240.1n 0 280n 0 280.1n {vsup} 320n {vsup} 320.1n 0 400n 0 400.1n {vsup} 440n {vsup} 440.1n 0 480n 0 480.1n {vsup} 520n {vsup} 520.1n 0 600n 0 600.1n {vsup} 640n {vsup} 640.1n 0 680n 0 680.1n {vsup} 720n {vsup} 720.1n 0 760n 0 760.1n {vsup} 800n {vsup} 800.1n 0 840n 0 840.1n {vsup} 960n {vsup} 960.1n 0 1120n 0 1120.1n {vsup} 1200n {vsup} 1200.1n 0 1240n 0 1240.1n {vsup} 1280n {vsup} 1280.1n 0 1360n 0 1360.1n {vsup} 1400n {vsup} 1400.1n 0 1440n 0 1440.1n {vsup} 1480n {vsup} 1480.1n 0 1560n 0 1560.1n {vsup} 1600n {vsup} 1600.1n 0 1640n 0 1640.1n {vsup} 1680n {vsup} 1680.1n 0 1720n 0 1720.1n {vsup} 1760n {vsup} 1760.1n 0 1800n 0 1800.1n {vsup})
rt2 t2s t2p 1k
vt3 t3s 0 PWL(0 0 200n 0 200.1n {vsup} 240n {vsup} 240.1n 0 280n 0 280.1n {vsup} 320n {vsup} 320.1n 0 400n 0 400.1n {vsup} 440n {vsup} 440.1n 0 480n 0 480.1n {vsup} 520n {vsup} 520.1n 0 600n 0 600.1n {vsup} 640n {vsup} 640.1n 0 680n 0 680.1n {vsup} 720n {vsup} 720.1n 0 760n 0 760.1n {vsup} 800n {vsup} 800.1n 0 840n 0 840.1n {vsup} 960n {vsup} 960.1n 0 1160n 0 1160.1n {vsup} 1200n {vsup} 1200.1n 0 1240n 0 1240.1n {vsup} 1280n {vsup} 1280.1n 0 1360n 0 1360.1n {vsup} 1400n {vsup} 1400.1n 0 1440n 0 1440.1n {vsup} 1480n {vsup} 1480.1n 0 1560n 0 1560.1n {vsup} 1600n {vsup} 1600.1n 0 1640n 0 1640.1n {vsup} 1680n {vsup} 1680.1n 0 1720n 0 1720.1n {vsup} 1760n {vsup} 1760.1n 0 1800n 0 1800.1n {vsup})
rt3 t3s t3p 1k
vt4 t4s 0 PWL(0 0 240n 0 240.1n {vsup} 320n {vsup} 320.1n 0 440n 0 440.1n {vsup} 520n {vsup} 520.1n 0 640n 0 640.1n {vsup} 720n {vsup} 720.1n 0 800n 0 800.1n {vsup} 960n {vsup} 960.1n 0 1200n 0 1200.1n {vsup} 1280n {vsup} 1280.1n 0 1400n 0 1400.1n {vsup} 1480n {vsup} 1480.1n 0 1600n 0 1600.1n {vsup} 1680n {vsup} 1680.1n 0 1760n 0 1760.1n {vsup})
rt4 t4s t4p 1k
vt5 t5s 0 PWL(0 0 320n 0 320.1n {vsup} 520n {vsup} 520.1n 0 720n 0 720.1n {vsup} 960n {vsup} 960.1n 0 1280n 0 1280.1n {vsup} 1480n {vsup} 1480.1n 0 1680n 0 1680.1n {vsup})
rt5 t5s t5p 1k
vt6 t6s 0 PWL(0 0 520n 0 520.1n {vsup} 960n {vsup} 960.1n 0 1480n 0 1480.1n {vsup})
rt6 t6s t6p 1k
.tran 25p 1920n 0 25p
.options method=trap
.control
set num_threads=1
run
let T = 1250
let vs = 1.8
let w = vector(48)
let wi = vector(48)
let pw = vector(48)
meas tran a avg v(out) from=30n to=40n
let w[0] = a/vs*T
meas tran a avg v(ck) from=30n to=40n
let wi[0] = a/vs*T
meas tran a avg i(vdc) from=30n to=40n
let pw[0] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=70n to=80n
let w[1] = a/vs*T
meas tran a avg v(ck) from=70n to=80n
let wi[1] = a/vs*T
meas tran a avg i(vdc) from=70n to=80n
let pw[1] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=110n to=120n
let w[2] = a/vs*T
meas tran a avg v(ck) from=110n to=120n
let wi[2] = a/vs*T
meas tran a avg i(vdc) from=110n to=120n
let pw[2] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=150n to=160n
let w[3] = a/vs*T
meas tran a avg v(ck) from=150n to=160n
let wi[3] = a/vs*T
meas tran a avg i(vdc) from=150n to=160n
let pw[3] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=190n to=200n
let w[4] = a/vs*T
meas tran a avg v(ck) from=190n to=200n
let wi[4] = a/vs*T
meas tran a avg i(vdc) from=190n to=200n
let pw[4] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=230n to=240n
let w[5] = a/vs*T
meas tran a avg v(ck) from=230n to=240n
let wi[5] = a/vs*T
meas tran a avg i(vdc) from=230n to=240n
let pw[5] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=270n to=280n
let w[6] = a/vs*T
meas tran a avg v(ck) from=270n to=280n
let wi[6] = a/vs*T
meas tran a avg i(vdc) from=270n to=280n
let pw[6] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=310n to=320n
let w[7] = a/vs*T
meas tran a avg v(ck) from=310n to=320n
let wi[7] = a/vs*T
meas tran a avg i(vdc) from=310n to=320n
let pw[7] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=350n to=360n
let w[8] = a/vs*T
meas tran a avg v(ck) from=350n to=360n
let wi[8] = a/vs*T
meas tran a avg i(vdc) from=350n to=360n
let pw[8] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=390n to=400n
let w[9] = a/vs*T
meas tran a avg v(ck) from=390n to=400n
let wi[9] = a/vs*T
meas tran a avg i(vdc) from=390n to=400n
let pw[9] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=430n to=440n
let w[10] = a/vs*T
meas tran a avg v(ck) from=430n to=440n
let wi[10] = a/vs*T
meas tran a avg i(vdc) from=430n to=440n
let pw[10] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=470n to=480n
let w[11] = a/vs*T
meas tran a avg v(ck) from=470n to=480n
let wi[11] = a/vs*T
meas tran a avg i(vdc) from=470n to=480n
let pw[11] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=510n to=520n
let w[12] = a/vs*T
meas tran a avg v(ck) from=510n to=520n
let wi[12] = a/vs*T
meas tran a avg i(vdc) from=510n to=520n
let pw[12] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=550n to=560n
let w[13] = a/vs*T
meas tran a avg v(ck) from=550n to=560n
let wi[13] = a/vs*T
meas tran a avg i(vdc) from=550n to=560n
let pw[13] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=590n to=600n
let w[14] = a/vs*T
meas tran a avg v(ck) from=590n to=600n
let wi[14] = a/vs*T
meas tran a avg i(vdc) from=590n to=600n
let pw[14] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=630n to=640n
let w[15] = a/vs*T
meas tran a avg v(ck) from=630n to=640n
let wi[15] = a/vs*T
meas tran a avg i(vdc) from=630n to=640n
let pw[15] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=670n to=680n
let w[16] = a/vs*T
meas tran a avg v(ck) from=670n to=680n
let wi[16] = a/vs*T
meas tran a avg i(vdc) from=670n to=680n
let pw[16] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=710n to=720n
let w[17] = a/vs*T
meas tran a avg v(ck) from=710n to=720n
let wi[17] = a/vs*T
meas tran a avg i(vdc) from=710n to=720n
let pw[17] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=750n to=760n
let w[18] = a/vs*T
meas tran a avg v(ck) from=750n to=760n
let wi[18] = a/vs*T
meas tran a avg i(vdc) from=750n to=760n
let pw[18] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=790n to=800n
let w[19] = a/vs*T
meas tran a avg v(ck) from=790n to=800n
let wi[19] = a/vs*T
meas tran a avg i(vdc) from=790n to=800n
let pw[19] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=830n to=840n
let w[20] = a/vs*T
meas tran a avg v(ck) from=830n to=840n
let wi[20] = a/vs*T
meas tran a avg i(vdc) from=830n to=840n
let pw[20] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=870n to=880n
let w[21] = a/vs*T
meas tran a avg v(ck) from=870n to=880n
let wi[21] = a/vs*T
meas tran a avg i(vdc) from=870n to=880n
let pw[21] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=910n to=920n
let w[22] = a/vs*T
meas tran a avg v(ck) from=910n to=920n
let wi[22] = a/vs*T
meas tran a avg i(vdc) from=910n to=920n
let pw[22] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=950n to=960n
let w[23] = a/vs*T
meas tran a avg v(ck) from=950n to=960n
let wi[23] = a/vs*T
meas tran a avg i(vdc) from=950n to=960n
let pw[23] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=990n to=1000n
let w[24] = a/vs*T
meas tran a avg v(ck) from=990n to=1000n
let wi[24] = a/vs*T
meas tran a avg i(vdc) from=990n to=1000n
let pw[24] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1030n to=1040n
let w[25] = a/vs*T
meas tran a avg v(ck) from=1030n to=1040n
let wi[25] = a/vs*T
meas tran a avg i(vdc) from=1030n to=1040n
let pw[25] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1070n to=1080n
let w[26] = a/vs*T
meas tran a avg v(ck) from=1070n to=1080n
let wi[26] = a/vs*T
meas tran a avg i(vdc) from=1070n to=1080n
let pw[26] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1110n to=1120n
let w[27] = a/vs*T
meas tran a avg v(ck) from=1110n to=1120n
let wi[27] = a/vs*T
meas tran a avg i(vdc) from=1110n to=1120n
let pw[27] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1150n to=1160n
let w[28] = a/vs*T
meas tran a avg v(ck) from=1150n to=1160n
let wi[28] = a/vs*T
meas tran a avg i(vdc) from=1150n to=1160n
let pw[28] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1190n to=1200n
let w[29] = a/vs*T
meas tran a avg v(ck) from=1190n to=1200n
let wi[29] = a/vs*T
meas tran a avg i(vdc) from=1190n to=1200n
let pw[29] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1230n to=1240n
let w[30] = a/vs*T
meas tran a avg v(ck) from=1230n to=1240n
let wi[30] = a/vs*T
meas tran a avg i(vdc) from=1230n to=1240n
let pw[30] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1270n to=1280n
let w[31] = a/vs*T
meas tran a avg v(ck) from=1270n to=1280n
let wi[31] = a/vs*T
meas tran a avg i(vdc) from=1270n to=1280n
let pw[31] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1310n to=1320n
let w[32] = a/vs*T
meas tran a avg v(ck) from=1310n to=1320n
let wi[32] = a/vs*T
meas tran a avg i(vdc) from=1310n to=1320n
let pw[32] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1350n to=1360n
let w[33] = a/vs*T
meas tran a avg v(ck) from=1350n to=1360n
let wi[33] = a/vs*T
meas tran a avg i(vdc) from=1350n to=1360n
let pw[33] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1390n to=1400n
let w[34] = a/vs*T
meas tran a avg v(ck) from=1390n to=1400n
let wi[34] = a/vs*T
meas tran a avg i(vdc) from=1390n to=1400n
let pw[34] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1430n to=1440n
let w[35] = a/vs*T
meas tran a avg v(ck) from=1430n to=1440n
let wi[35] = a/vs*T
meas tran a avg i(vdc) from=1430n to=1440n
let pw[35] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1470n to=1480n
let w[36] = a/vs*T
meas tran a avg v(ck) from=1470n to=1480n
let wi[36] = a/vs*T
meas tran a avg i(vdc) from=1470n to=1480n
let pw[36] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1510n to=1520n
let w[37] = a/vs*T
meas tran a avg v(ck) from=1510n to=1520n
let wi[37] = a/vs*T
meas tran a avg i(vdc) from=1510n to=1520n
let pw[37] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1550n to=1560n
let w[38] = a/vs*T
meas tran a avg v(ck) from=1550n to=1560n
let wi[38] = a/vs*T
meas tran a avg i(vdc) from=1550n to=1560n
let pw[38] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1590n to=1600n
let w[39] = a/vs*T
meas tran a avg v(ck) from=1590n to=1600n
let wi[39] = a/vs*T
meas tran a avg i(vdc) from=1590n to=1600n
let pw[39] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1630n to=1640n
let w[40] = a/vs*T
meas tran a avg v(ck) from=1630n to=1640n
let wi[40] = a/vs*T
meas tran a avg i(vdc) from=1630n to=1640n
let pw[40] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1670n to=1680n
let w[41] = a/vs*T
meas tran a avg v(ck) from=1670n to=1680n
let wi[41] = a/vs*T
meas tran a avg i(vdc) from=1670n to=1680n
let pw[41] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1710n to=1720n
let w[42] = a/vs*T
meas tran a avg v(ck) from=1710n to=1720n
let wi[42] = a/vs*T
meas tran a avg i(vdc) from=1710n to=1720n
let pw[42] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1750n to=1760n
let w[43] = a/vs*T
meas tran a avg v(ck) from=1750n to=1760n
let wi[43] = a/vs*T
meas tran a avg i(vdc) from=1750n to=1760n
let pw[43] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1790n to=1800n
let w[44] = a/vs*T
meas tran a avg v(ck) from=1790n to=1800n
let wi[44] = a/vs*T
meas tran a avg i(vdc) from=1790n to=1800n
let pw[44] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1830n to=1840n
let w[45] = a/vs*T
meas tran a avg v(ck) from=1830n to=1840n
let wi[45] = a/vs*T
meas tran a avg i(vdc) from=1830n to=1840n
let pw[45] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1870n to=1880n
let w[46] = a/vs*T
meas tran a avg v(ck) from=1870n to=1880n
let wi[46] = a/vs*T
meas tran a avg i(vdc) from=1870n to=1880n
let pw[46] = -a*vs*1e6
let a = 0
meas tran a avg v(out) from=1910n to=1920n
let w[47] = a/vs*T
meas tran a avg v(ck) from=1910n to=1920n
let wi[47] = a/vs*T
meas tran a avg i(vdc) from=1910n to=1920n
let pw[47] = -a*vs*1e6
let a = 0
echo "* high pulse at out (ps, from its mean over 8 cycles); s = change from code 0 at that pol"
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
echo "pol 0 code 3: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[4]
let ww = w[4]
echo "pol 0 code 4: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[5]
let ww = w[5]
echo "pol 0 code 15: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[6]
let ww = w[6]
echo "pol 0 code 16: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[7]
let ww = w[7]
echo "pol 0 code 31: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[8]
let ww = w[8]
echo "pol 0 code 32: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[9]
let ww = w[9]
echo "pol 0 code 33: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[10]
let ww = w[10]
echo "pol 0 code 47: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[11]
let ww = w[11]
echo "pol 0 code 48: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[12]
let ww = w[12]
echo "pol 0 code 63: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[13]
let ww = w[13]
echo "pol 0 code 64: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[14]
let ww = w[14]
echo "pol 0 code 65: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[15]
let ww = w[15]
echo "pol 0 code 79: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[16]
let ww = w[16]
echo "pol 0 code 80: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[17]
let ww = w[17]
echo "pol 0 code 95: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[18]
let ww = w[18]
echo "pol 0 code 96: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[19]
let ww = w[19]
echo "pol 0 code 111: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[20]
let ww = w[20]
echo "pol 0 code 112: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[21]
let ww = w[21]
echo "pol 0 code 125: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[22]
let ww = w[22]
echo "pol 0 code 126: width_ps = $&ww s_ps = $&s"
let s = w[0] - w[23]
let ww = w[23]
echo "pol 0 code 127: width_ps = $&ww s_ps = $&s"
let s = w[24] - w[24]
let ww = w[24]
echo "pol 1 code 0: width_ps = $&ww s_ps = $&s"
let s = w[25] - w[24]
let ww = w[25]
echo "pol 1 code 1: width_ps = $&ww s_ps = $&s"
let s = w[26] - w[24]
let ww = w[26]
echo "pol 1 code 2: width_ps = $&ww s_ps = $&s"
let s = w[27] - w[24]
let ww = w[27]
echo "pol 1 code 3: width_ps = $&ww s_ps = $&s"
let s = w[28] - w[24]
let ww = w[28]
echo "pol 1 code 4: width_ps = $&ww s_ps = $&s"
let s = w[29] - w[24]
let ww = w[29]
echo "pol 1 code 15: width_ps = $&ww s_ps = $&s"
let s = w[30] - w[24]
let ww = w[30]
echo "pol 1 code 16: width_ps = $&ww s_ps = $&s"
let s = w[31] - w[24]
let ww = w[31]
echo "pol 1 code 31: width_ps = $&ww s_ps = $&s"
let s = w[32] - w[24]
let ww = w[32]
echo "pol 1 code 32: width_ps = $&ww s_ps = $&s"
let s = w[33] - w[24]
let ww = w[33]
echo "pol 1 code 33: width_ps = $&ww s_ps = $&s"
let s = w[34] - w[24]
let ww = w[34]
echo "pol 1 code 47: width_ps = $&ww s_ps = $&s"
let s = w[35] - w[24]
let ww = w[35]
echo "pol 1 code 48: width_ps = $&ww s_ps = $&s"
let s = w[36] - w[24]
let ww = w[36]
echo "pol 1 code 63: width_ps = $&ww s_ps = $&s"
let s = w[37] - w[24]
let ww = w[37]
echo "pol 1 code 64: width_ps = $&ww s_ps = $&s"
let s = w[38] - w[24]
let ww = w[38]
echo "pol 1 code 65: width_ps = $&ww s_ps = $&s"
let s = w[39] - w[24]
let ww = w[39]
echo "pol 1 code 79: width_ps = $&ww s_ps = $&s"
let s = w[40] - w[24]
let ww = w[40]
echo "pol 1 code 80: width_ps = $&ww s_ps = $&s"
let s = w[41] - w[24]
let ww = w[41]
echo "pol 1 code 95: width_ps = $&ww s_ps = $&s"
let s = w[42] - w[24]
let ww = w[42]
echo "pol 1 code 96: width_ps = $&ww s_ps = $&s"
let s = w[43] - w[24]
let ww = w[43]
echo "pol 1 code 111: width_ps = $&ww s_ps = $&s"
let s = w[44] - w[24]
let ww = w[44]
echo "pol 1 code 112: width_ps = $&ww s_ps = $&s"
let s = w[45] - w[24]
let ww = w[45]
echo "pol 1 code 125: width_ps = $&ww s_ps = $&s"
let s = w[46] - w[24]
let ww = w[46]
echo "pol 1 code 126: width_ps = $&ww s_ps = $&s"
let s = w[47] - w[24]
let ww = w[47]
echo "pol 1 code 127: width_ps = $&ww s_ps = $&s"
let lsb_max_ps = 0
let mono = 1
let d = -1*(w[1] - w[0])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[1] - w[0]) < -0.5
  let mono = 0
end
let d = -1*(w[2] - w[1])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[2] - w[1]) < -0.5
  let mono = 0
end
let d = -1*(w[3] - w[2])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[3] - w[2]) < -0.5
  let mono = 0
end
let d = -1*(w[4] - w[3])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[4] - w[3]) < -0.5
  let mono = 0
end
if -1*(w[5] - w[4]) < -0.5
  let mono = 0
end
let d = -1*(w[6] - w[5])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[6] - w[5]) < -0.5
  let mono = 0
end
if -1*(w[7] - w[6]) < -0.5
  let mono = 0
end
let d = -1*(w[8] - w[7])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[8] - w[7]) < -0.5
  let mono = 0
end
let d = -1*(w[9] - w[8])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[9] - w[8]) < -0.5
  let mono = 0
end
if -1*(w[10] - w[9]) < -0.5
  let mono = 0
end
let d = -1*(w[11] - w[10])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[11] - w[10]) < -0.5
  let mono = 0
end
if -1*(w[12] - w[11]) < -0.5
  let mono = 0
end
let d = -1*(w[13] - w[12])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[13] - w[12]) < -0.5
  let mono = 0
end
let d = -1*(w[14] - w[13])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[14] - w[13]) < -0.5
  let mono = 0
end
if -1*(w[15] - w[14]) < -0.5
  let mono = 0
end
let d = -1*(w[16] - w[15])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[16] - w[15]) < -0.5
  let mono = 0
end
if -1*(w[17] - w[16]) < -0.5
  let mono = 0
end
let d = -1*(w[18] - w[17])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[18] - w[17]) < -0.5
  let mono = 0
end
if -1*(w[19] - w[18]) < -0.5
  let mono = 0
end
let d = -1*(w[20] - w[19])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[20] - w[19]) < -0.5
  let mono = 0
end
if -1*(w[21] - w[20]) < -0.5
  let mono = 0
end
let d = -1*(w[22] - w[21])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[22] - w[21]) < -0.5
  let mono = 0
end
let d = -1*(w[23] - w[22])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if -1*(w[23] - w[22]) < -0.5
  let mono = 0
end
let d = 1*(w[25] - w[24])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[25] - w[24]) < -0.5
  let mono = 0
end
let d = 1*(w[26] - w[25])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[26] - w[25]) < -0.5
  let mono = 0
end
let d = 1*(w[27] - w[26])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[27] - w[26]) < -0.5
  let mono = 0
end
let d = 1*(w[28] - w[27])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[28] - w[27]) < -0.5
  let mono = 0
end
if 1*(w[29] - w[28]) < -0.5
  let mono = 0
end
let d = 1*(w[30] - w[29])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[30] - w[29]) < -0.5
  let mono = 0
end
if 1*(w[31] - w[30]) < -0.5
  let mono = 0
end
let d = 1*(w[32] - w[31])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[32] - w[31]) < -0.5
  let mono = 0
end
let d = 1*(w[33] - w[32])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[33] - w[32]) < -0.5
  let mono = 0
end
if 1*(w[34] - w[33]) < -0.5
  let mono = 0
end
let d = 1*(w[35] - w[34])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[35] - w[34]) < -0.5
  let mono = 0
end
if 1*(w[36] - w[35]) < -0.5
  let mono = 0
end
let d = 1*(w[37] - w[36])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[37] - w[36]) < -0.5
  let mono = 0
end
let d = 1*(w[38] - w[37])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[38] - w[37]) < -0.5
  let mono = 0
end
if 1*(w[39] - w[38]) < -0.5
  let mono = 0
end
let d = 1*(w[40] - w[39])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[40] - w[39]) < -0.5
  let mono = 0
end
if 1*(w[41] - w[40]) < -0.5
  let mono = 0
end
let d = 1*(w[42] - w[41])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[42] - w[41]) < -0.5
  let mono = 0
end
if 1*(w[43] - w[42]) < -0.5
  let mono = 0
end
let d = 1*(w[44] - w[43])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[44] - w[43]) < -0.5
  let mono = 0
end
if 1*(w[45] - w[44]) < -0.5
  let mono = 0
end
let d = 1*(w[46] - w[45])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[46] - w[45]) < -0.5
  let mono = 0
end
let d = 1*(w[47] - w[46])
if abs(d) > lsb_max_ps
  let lsb_max_ps = abs(d)
end
if 1*(w[47] - w[46]) < -0.5
  let mono = 0
end
let s_max_pol0_ps = w[0] - w[23]
let s_max_pol1_ps = w[47] - w[24]
let duty_in_pct = 100*wi[0]/T
let duty_code0_pol0_pct = 100*w[0]/T
let duty_code0_pol1_pct = 100*w[24]/T
let code0_err_pol0_ps = w[0] - wi[0]
let code0_err_pol1_ps = w[24] - wi[0]
let dead_zone_ps = w[24] - w[0]
let target = T/2
let code50 = -1
if (w[24] <= target) & (w[25] > target)
  let code50 = 0 + (target - w[24])/(w[25] - w[24])*1
end
if (w[25] <= target) & (w[26] > target)
  let code50 = 1 + (target - w[25])/(w[26] - w[25])*1
end
if (w[26] <= target) & (w[27] > target)
  let code50 = 2 + (target - w[26])/(w[27] - w[26])*1
end
if (w[27] <= target) & (w[28] > target)
  let code50 = 3 + (target - w[27])/(w[28] - w[27])*1
end
if (w[28] <= target) & (w[29] > target)
  let code50 = 4 + (target - w[28])/(w[29] - w[28])*11
end
if (w[29] <= target) & (w[30] > target)
  let code50 = 15 + (target - w[29])/(w[30] - w[29])*1
end
if (w[30] <= target) & (w[31] > target)
  let code50 = 16 + (target - w[30])/(w[31] - w[30])*15
end
if (w[31] <= target) & (w[32] > target)
  let code50 = 31 + (target - w[31])/(w[32] - w[31])*1
end
if (w[32] <= target) & (w[33] > target)
  let code50 = 32 + (target - w[32])/(w[33] - w[32])*1
end
if (w[33] <= target) & (w[34] > target)
  let code50 = 33 + (target - w[33])/(w[34] - w[33])*14
end
if (w[34] <= target) & (w[35] > target)
  let code50 = 47 + (target - w[34])/(w[35] - w[34])*1
end
if (w[35] <= target) & (w[36] > target)
  let code50 = 48 + (target - w[35])/(w[36] - w[35])*15
end
if (w[36] <= target) & (w[37] > target)
  let code50 = 63 + (target - w[36])/(w[37] - w[36])*1
end
if (w[37] <= target) & (w[38] > target)
  let code50 = 64 + (target - w[37])/(w[38] - w[37])*1
end
if (w[38] <= target) & (w[39] > target)
  let code50 = 65 + (target - w[38])/(w[39] - w[38])*14
end
if (w[39] <= target) & (w[40] > target)
  let code50 = 79 + (target - w[39])/(w[40] - w[39])*1
end
if (w[40] <= target) & (w[41] > target)
  let code50 = 80 + (target - w[40])/(w[41] - w[40])*15
end
if (w[41] <= target) & (w[42] > target)
  let code50 = 95 + (target - w[41])/(w[42] - w[41])*1
end
if (w[42] <= target) & (w[43] > target)
  let code50 = 96 + (target - w[42])/(w[43] - w[42])*15
end
if (w[43] <= target) & (w[44] > target)
  let code50 = 111 + (target - w[43])/(w[44] - w[43])*1
end
if (w[44] <= target) & (w[45] > target)
  let code50 = 112 + (target - w[44])/(w[45] - w[44])*13
end
if (w[45] <= target) & (w[46] > target)
  let code50 = 125 + (target - w[45])/(w[46] - w[45])*1
end
if (w[46] <= target) & (w[47] > target)
  let code50 = 126 + (target - w[46])/(w[47] - w[46])*1
end
let p_dcc_code0_uw = pw[0]
let p_dcc_max_uw = vecmax(pw)
meas tran vlo_v avg v(vlo) from=30n to=40n
meas tran vtest_v avg v(vtest) from=30n to=40n
meas tran vstart_v avg v(vstart) from=30n to=40n
meas tran p_rx avg i(vdr) from=30n to=40n
let p_rx_uw = -p_rx*vs*1e6
echo "s_max_pol0_ps = $&s_max_pol0_ps"
echo "s_max_pol1_ps = $&s_max_pol1_ps"
echo "lsb_max_ps = $&lsb_max_ps"
echo "mono = $&mono"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_code0_pol0_pct = $&duty_code0_pol0_pct"
echo "duty_code0_pol1_pct = $&duty_code0_pol1_pct"
echo "code0_err_pol0_ps = $&code0_err_pol0_ps"
echo "code0_err_pol1_ps = $&code0_err_pol1_ps"
echo "dead_zone_ps = $&dead_zone_ps"
echo "code50 = $&code50"
echo "vlo_v = $&vlo_v"
echo "vtest_v = $&vtest_v"
echo "vstart_v = $&vstart_v"
echo "p_dcc_code0_uw = $&p_dcc_code0_uw"
echo "p_dcc_max_uw = $&p_dcc_max_uw"
echo "p_rx_uw = $&p_rx_uw"
.endc
.end
