v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 400 {}
L 4 60 400 -60 400 {}
L 4 -60 400 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=s5 dir=in}
T {s5} -55 -5 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=s4 dir=in}
T {s4} -55 15 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=s3 dir=in}
T {s3} -55 35 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=s2 dir=in}
T {s2} -55 55 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=s1 dir=in}
T {s1} -55 75 0 0 0.12 0.12 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=s0 dir=in}
T {s0} -55 95 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=s5b dir=out}
T {s5b} 20 -5 0 0 0.12 0.12 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=s4b dir=out}
T {s4b} 20 15 0 0 0.12 0.12 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=s3b dir=out}
T {s3b} 20 35 0 0 0.12 0.12 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=t0 dir=out}
T {t0} 20 55 0 0 0.12 0.12 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=t1 dir=out}
T {t1} 20 75 0 0 0.12 0.12 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=t2 dir=out}
T {t2} 20 95 0 0 0.12 0.12 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=t3 dir=out}
T {t3} 20 115 0 0 0.12 0.12 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=t4 dir=out}
T {t4} 20 135 0 0 0.12 0.12 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=t5 dir=out}
T {t5} 20 155 0 0 0.12 0.12 {}
L 4 60 180 80 180 {}
B 5 77.5 177.5 82.5 182.5 {name=t6 dir=out}
T {t6} 20 175 0 0 0.12 0.12 {}
L 4 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=tb0 dir=out}
T {tb0} 20 195 0 0 0.12 0.12 {}
L 4 60 220 80 220 {}
B 5 77.5 217.5 82.5 222.5 {name=tb1 dir=out}
T {tb1} 20 215 0 0 0.12 0.12 {}
L 4 60 240 80 240 {}
B 5 77.5 237.5 82.5 242.5 {name=tb2 dir=out}
T {tb2} 20 235 0 0 0.12 0.12 {}
L 4 60 260 80 260 {}
B 5 77.5 257.5 82.5 262.5 {name=tb3 dir=out}
T {tb3} 20 255 0 0 0.12 0.12 {}
L 4 60 280 80 280 {}
B 5 77.5 277.5 82.5 282.5 {name=tb4 dir=out}
T {tb4} 20 275 0 0 0.12 0.12 {}
L 4 60 300 80 300 {}
B 5 77.5 297.5 82.5 302.5 {name=tb5 dir=out}
T {tb5} 20 295 0 0 0.12 0.12 {}
L 4 60 320 80 320 {}
B 5 77.5 317.5 82.5 322.5 {name=tb6 dir=out}
T {tb6} 20 315 0 0 0.12 0.12 {}
L 4 60 340 80 340 {}
B 5 77.5 337.5 82.5 342.5 {name=vdd dir=inout}
T {vdd} 20 335 0 0 0.12 0.12 {}
L 4 60 360 80 360 {}
B 5 77.5 357.5 82.5 362.5 {name=vss dir=inout}
T {vss} 20 355 0 0 0.12 0.12 {}
T {@symname} -50 405 0 0 0.15 0.15 {}
T {@name} -50 -40 0 0 0.15 0.15 {}
