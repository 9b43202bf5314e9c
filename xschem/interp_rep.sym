v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 60 0 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vbp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=bt2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=bt1 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=bt0 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.15 0.15 {}
T {in} -55 -67 0 0 0.12 0.12 {}
T {vbp} -55 -47 0 0 0.12 0.12 {}
T {vbn} -55 -27 0 0 0.12 0.12 {}
T {bt2} -55 13 0 0 0.12 0.12 {}
T {bt1} -55 33 0 0 0.12 0.12 {}
T {bt0} -55 53 0 0 0.12 0.12 {}
T {out} 35 -7 0 0 0.12 0.12 {}
