v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -560 -530 0 0 {name=p2 lab=line}
T {dcblock: series DC block at an RF port} -560 -720 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} -300 -520 0 0 {name=CB model=cap_cmim w=35e-6 l=35e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -300 -550 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} -300 -490 0 0 {name=l2 lab=line}
T {CB 1.84 pF (35u square): 8.6 ohm at 10 GHz, 12 ohm at 7 GHz} -220 -540 0 0 0.25 0.25 {}
T {No wire load here: the cell has no vss, and the pad's own load belongs to the pad.} -560 -420 0 0 0.25 0.25 {}
