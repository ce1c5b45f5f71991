v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {fill=false}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=inout}
T {iref} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=dir dir=in}
T {dir} -55 14 0 0 0.2 0.2 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vbf dir=inout}
T {vbf} 55 -26 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vbr dir=inout}
T {vbr} 55 14 0 1 0.2 0.2 {}
L 4 0 -40 0 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
T {vdd} 4 -36 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 4 22 0 0 0.2 0.2 {}
T {@symname} -55 -60 0 0 0.25 0.25 {}
T {@name} 55 -60 0 1 0.2 0.2 {}
