v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 60 -160 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -160 {}
L 4 60 -140 80 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=alo dir=inout}
T {alo} 25 -146 0 0 0.15 0.15 {}
L 4 60 -120 80 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=ahi dir=inout}
T {ahi} 25 -126 0 0 0.15 0.15 {}
L 4 60 -100 80 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=blo dir=inout}
T {blo} 25 -106 0 0 0.15 0.15 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=bhi dir=inout}
T {bhi} 25 -86 0 0 0.15 0.15 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=s dir=in}
T {s} -55 -146 0 0 0.15 0.15 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=sb dir=in}
T {sb} -55 -126 0 0 0.15 0.15 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=lo dir=inout}
T {lo} 25 -66 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=hi dir=inout}
T {hi} 25 -46 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=nw dir=inout}
T {nw} 25 -26 0 0 0.15 0.15 {}
T {@symname} -50 -185 0 0 0.2 0.2 {}
T {@name} -50 165 0 0 0.15 0.15 {}
