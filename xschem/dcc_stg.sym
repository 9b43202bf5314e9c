v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=a dir=in}
T {a} -55 -56 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=y dir=out}
T {y} 25 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vbp dir=in}
T {vbp} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vbn dir=in}
T {vbn} -55 4 0 0 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
T {vdd} 25 24 0 0 0.15 0.15 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
T {vss} 25 44 0 0 0.15 0.15 {}
T {@symname} -50 -95 0 0 0.2 0.2 {}
T {@name} -50 75 0 0 0.15 0.15 {}
