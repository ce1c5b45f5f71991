v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=line dir=inout}
T {line} -35 -16 0 0 0.2 0.2 {}
L 4 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=feed dir=inout}
T {feed} 35 -16 0 1 0.2 0.2 {}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {vss} 4 12 0 0 0.2 0.2 {}
T {@symname} -35 -50 0 0 0.25 0.25 {}
T {@name} 35 -50 0 1 0.2 0.2 {}
