v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 40 -40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=a dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=b dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vbp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vbn dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 -55 0 0 0.15 0.15 {}
