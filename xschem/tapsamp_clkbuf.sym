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
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
T {a} -55 -6 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=yb dir=out}
T {yb} 20 -6 0 0 0.12 0.12 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=y dir=out}
T {y} 20 14 0 0 0.12 0.12 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=y2 dir=out}
T {y2} 20 34 0 0 0.12 0.12 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=y3 dir=out}
T {y3} 20 54 0 0 0.12 0.12 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
T {vdd} 20 74 0 0 0.12 0.12 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
T {vss} 20 94 0 0 0.12 0.12 {}
T {@symname} -50 -40 0 0 0.15 0.15 {}
T {@name} -50 -55 0 0 0.15 0.15 {}
