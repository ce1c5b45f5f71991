v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -530 0 0 {name=p2 lab=vss}
T {decap: supply decoupling} -560 -720 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -500 0 0 {name=C1[1:6] model=sg13_lv_nmos spiceprefix=X w=100e-6 l=5e-6 ng=2 m=1
as=34e-12 ad=19e-12 ps=201.36e-6 pd=100.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -340 -530 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -380 -500 0 0 {name=l1g lab=vdd}
C {devices/lab_pin.sym} -340 -500 0 1 {name=l1b lab=vss}
C {devices/lab_pin.sym} -340 -470 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} -160 -560 0 0 {name=RD w=60e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -160 -590 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -160 -530 0 0 {name=l4 lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -450 0 0 {name=C2[1:9] model=sg13_lv_nmos spiceprefix=X w=100e-6 l=5e-6 ng=2 m=1
as=34e-12 ad=19e-12 ps=201.36e-6 pd=100.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -140 -480 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -180 -450 0 0 {name=l5g lab=m}
C {devices/lab_pin.sym} -140 -450 0 1 {name=l5b lab=vss}
C {devices/lab_pin.sym} -140 -420 0 1 {name=l6 lab=vss}
T {C1 6 thin-oxide NMOS capacitors (100u/5u in 2 fingers of 50u, 6.3 pF each at 1.2 V, 38 pF) from vdd to vss,
the charge of the former five 70u MiMs in a twelfth of the area. Wide fingers give the extracted core fewer PSP instances.} -560 -340 0 0 0.25 0.25 {}
T {C2 9 of the same (57 pF) in series with RD (rppd 60u/0.5u, 3.3 ohm simulated): the damped branch.
RD sits on the vdd side so that every capacitor keeps its channel and body on vss.} -560 -300 0 0 0.25 0.25 {}
T {The damped branch kills the resonance of the 1 nH supply bond wire with the on-chip capacitance,
which otherwise made the whole amplifier unstable near 1 GHz.} -560 -240 0 0 0.3 0.3 {}
