v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=x dir=inout}
T {x} -55 -36 0 0 0.2 0.2 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=y dir=inout}
T {y} 55 -36 0 1 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=bias_xy dir=inout}
T {bias_xy} -55 4 0 0 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=bias_yx dir=inout}
T {bias_yx} 55 4 0 1 0.2 0.2 {}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} 4 32 0 0 0.2 0.2 {}
T {@symname} -55 -70 0 0 0.25 0.25 {}
T {@name} 55 -70 0 1 0.2 0.2 {}
