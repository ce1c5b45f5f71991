v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=pad dir=inout}
T {pad} -35 -6 0 0 0.2 0.2 {}
L 4 60 0 40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=line dir=inout}
T {line} 35 -6 0 1 0.2 0.2 {}
T {@symname} -35 -40 0 0 0.25 0.25 {}
T {@name} 35 -40 0 1 0.2 0.2 {}
