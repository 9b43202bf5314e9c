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
B 5 -82.5 -2.5 -77.5 2.5 {name=out dir=inout}
T {out} -55 -5 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bt2 dir=in}
T {bt2} -55 15 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bt1 dir=in}
T {bt1} -55 35 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bt0 dir=in}
T {bt0} -55 55 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {vss} -55 75 0 0 0.12 0.12 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 -15 0 0 0.15 0.15 {}
