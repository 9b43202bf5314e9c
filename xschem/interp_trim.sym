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
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
T {a} -55 -5 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=in}
T {b} -55 15 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=on dir=in}
T {on} -55 35 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 20 -5 0 0 0.12 0.12 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
T {vdd} 20 15 0 0 0.12 0.12 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {vss} 20 35 0 0 0.12 0.12 {}
T {@symname} -50 105 0 0 0.15 0.15 {}
T {@name} -50 -40 0 0 0.15 0.15 {}
