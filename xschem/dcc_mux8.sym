v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -170 60 -170 {}
L 4 60 -170 60 170 {}
L 4 60 170 -60 170 {}
L 4 -60 170 -60 -170 {}
L 4 -80 -150 -60 -150 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=i0 dir=in}
T {i0} -55 -156 0 0 0.15 0.15 {}
L 4 -80 -130 -60 -130 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=i1 dir=in}
T {i1} -55 -136 0 0 0.15 0.15 {}
L 4 -80 -110 -60 -110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=i2 dir=in}
T {i2} -55 -116 0 0 0.15 0.15 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=i3 dir=in}
T {i3} -55 -96 0 0 0.15 0.15 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=i4 dir=in}
T {i4} -55 -76 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=i5 dir=in}
T {i5} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=i6 dir=in}
T {i6} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=i7 dir=in}
T {i7} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=s0 dir=in}
T {s0} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=s0b dir=in}
T {s0b} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=s1 dir=in}
T {s1} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=s1b dir=in}
T {s1b} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=s2 dir=in}
T {s2} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=s2b dir=in}
T {s2b} -55 104 0 0 0.15 0.15 {}
L 4 60 130 80 130 {}
B 5 77.5 127.5 82.5 132.5 {name=y dir=out}
T {y} 25 124 0 0 0.15 0.15 {}
L 4 60 150 80 150 {}
B 5 77.5 147.5 82.5 152.5 {name=vdd dir=inout}
T {vdd} 25 144 0 0 0.15 0.15 {}
T {@symname} -50 -195 0 0 0.2 0.2 {}
T {@name} -50 175 0 0 0.15 0.15 {}
