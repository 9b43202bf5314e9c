v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vctrl dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=vbp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vbn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -50 0 0 0.15 0.15 {}
T {vctrl} -55 -7 0 0 0.12 0.12 {}
T {vbp} 30 -27 0 0 0.12 0.12 {}
T {vbn} 30 13 0 0 0.12 0.12 {}
