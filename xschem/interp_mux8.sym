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
L 4 60 -20 60 300 {}
L 4 60 300 -60 300 {}
L 4 -60 300 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in0 dir=in}
T {in0} -55 -5 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=in1 dir=in}
T {in1} -55 15 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=in2 dir=in}
T {in2} -55 35 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=in3 dir=in}
T {in3} -55 55 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=in4 dir=in}
T {in4} -55 75 0 0 0.12 0.12 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=in5 dir=in}
T {in5} -55 95 0 0 0.12 0.12 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=in6 dir=in}
T {in6} -55 115 0 0 0.12 0.12 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=in7 dir=in}
T {in7} -55 135 0 0 0.12 0.12 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=a0 dir=in}
T {a0} -55 155 0 0 0.12 0.12 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=a0b dir=in}
T {a0b} -55 175 0 0 0.12 0.12 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=a1 dir=in}
T {a1} -55 195 0 0 0.12 0.12 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=a1b dir=in}
T {a1b} -55 215 0 0 0.12 0.12 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=a2 dir=in}
T {a2} -55 235 0 0 0.12 0.12 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=a2b dir=in}
T {a2b} -55 255 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 20 -5 0 0 0.12 0.12 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
T {vdd} 20 15 0 0 0.12 0.12 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {vss} 20 35 0 0 0.12 0.12 {}
T {@symname} -50 305 0 0 0.15 0.15 {}
T {@name} -50 -40 0 0 0.15 0.15 {}
