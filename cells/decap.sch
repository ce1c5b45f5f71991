v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -530 0 0 {name=p2 lab=vss}
T {decap: supply decoupling} -560 -720 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} -360 -500 0 0 {name=C1[1:5] model=cap_cmim w=70e-6 l=70e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -360 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -360 -470 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -220 -530 0 0 {name=C2[1:8] model=cap_cmim w=70e-6 l=70e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -220 -560 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l4 lab=m}
C {sg13g2_pr/rppd.sym} -220 -430 0 0 {name=RD w=60e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -220 -460 0 0 {name=l5 lab=m}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l6 lab=vss}
T {C1 5 x 7.4 pF (70u squares) from vdd to vss. No MIM may exceed 75u square in this kit.} -560 -340 0 0 0.25 0.25 {}
T {C2 8 x 7.4 pF (70u squares) in series with RD (rppd 60u/0.5u, 3.3 ohm simulated): the damped branch.} -560 -310 0 0 0.25 0.25 {}
T {The damped branch kills the resonance of the 1 nH supply bond wire with the on-chip capacitance,
which otherwise made the whole amplifier unstable near 1 GHz.} -560 -270 0 0 0.3 0.3 {}
