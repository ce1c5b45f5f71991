v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference, line switches and clamps} -560 -720 0 0 0.5 0.5 {}
T {dir = 0 puts the reference on vbf and clamps vbr, dir = 1 the reverse. iref is 2 mA from a PMOS source on VDD.} -560 -660 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -560 -530 0 0 {name=p2 lab=dir}
C {devices/iopin.sym} -560 -500 0 0 {name=p3 lab=vbf}
C {devices/iopin.sym} -560 -470 0 0 {name=p4 lab=vbr}
C {devices/iopin.sym} -560 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -560 -410 0 0 {name=p6 lab=vss}
T {Every MOS writes as, ad, ps and pd through its own format line, with the values that the kit's
finger layout gives (z1 = 0.34u at the ends, z2 = 0.38u between fingers).} -560 -340 0 0 0.25 0.25 {}
T {reference} -40 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MTR model=sg13_lv_pmos spiceprefix=X w=8e-6 l=0.13e-6 ng=4 m=1
as=2.12e-12 ad=1.52e-12 ps=14.12e-6 pd=9.52e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l4 lab=rt}
T {MTR is 8u of the 108u of a line switch and is always on. It carries the base current of
4 units where a switch carries 54, so the reference sees the same drop as the on line.} 160 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -390 0 0 {name=RBR w=0.5e-6 l=3.15e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l5 lab=rt}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l6 lab=rb}
T {RBR 1.76 kohm (0.5u/3.15u) is 1.76 times the 4 kohm per unit of the gain devices. The extra drop
carries the base current of every unit on the line into the reference, so it rises with 1/beta as that
loss does, and more: it also stands in for the gain units' self-heating (Vce 0.3 V above the reference's),
which is largest where beta is highest. RBR and RBL were set from the unit currents of the core with
wiring resistance at the four corners.} 160 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -390 0 0 {name=RBL w=0.5e-6 l=36.3e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -200 -420 0 0 {name=l57 lab=iref}
C {devices/lab_pin.sym} -200 -360 0 0 {name=l58 lab=vss}
T {RBL 19 kohm (0.5u/36.3u) bleeds about 2.5% of iref past the reference, the part of the
unit current that self-heating adds to every gain unit.} -560 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -260 0 0 {name=QR[1:4] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l7 lab=iref}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l8 lab=rb}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l10 lab=er[1:4]}
C {sg13g2_pr/rppd.sym} 20 -150 0 0 {name=RER[1:4] w=4.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l11 lab=er[1:4]}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l12 lab=vss}
T {The four diode-connected units QR take iref, 0.5 mA each. A unit is npn13G2 Nx=1 with its own
ballast RER (rppd 4.5u/0.5u, 44 ohm), the same unit as in every gain device.} 160 -270 0 0 0.25 0.25 {}
T {direction} 960 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X w=4e-6 l=0.13e-6 ng=2 m=1
as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l14 lab=dir}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l16 lab=dirb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X w=2e-6 l=0.13e-6 ng=1 m=1
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l17 lab=dirb}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l18 lab=dir}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l20 lab=vss}
T {MIP 4u and MIN 2u switch the gates of MSR and MCR within 0.4 ns,
well inside the ramp of the lines. MIP2 and MIN2, the same sizes, buffer dirb into dirbuf
for MSF and MCF, so all four gates swing rail to rail from the one threshold of MIP and MIN
whatever level DIR has within 0.3 V of a rail.} 1160 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=4e-6 l=0.13e-6 ng=2 m=1
as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l50 lab=dirb}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l52 lab=dirbuf}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=2e-6 l=0.13e-6 ng=1 m=1
as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l53 lab=dirbuf}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l54 lab=dirb}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l56 lab=vss}
T {line switches} 960 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MSF model=sg13_lv_pmos spiceprefix=X w=108e-6 l=0.13e-6 ng=12 m=1
as=23.22e-12 ad=20.52e-12 ps=131.16e-6 pd=112.56e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l21 lab=iref}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l22 lab=dirbuf}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l24 lab=vbf}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -130 0 0 {name=MSR model=sg13_lv_pmos spiceprefix=X w=108e-6 l=0.13e-6 ng=12 m=1
as=23.22e-12 ad=20.52e-12 ps=131.16e-6 pd=112.56e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l25 lab=iref}
C {devices/lab_pin.sym} 980 -130 0 0 {name=l26 lab=dirb}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l28 lab=vbr}
T {MSF and MSR pass the reference to the on line. At 108u/0.13u in 12 fingers of 9u they are
35 ohm at typical and drop 1.3 mV (4.4 mV at slow_hot), which MTR copies into the reference.
The wide fingers keep the extracted core to 12 PSP instances per switch. The gate is static,
so the higher gate resistance does not matter.} 1160 -220 0 0 0.25 0.25 {}
T {clamps} 1960 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2000 -500 0 0 {name=RCF w=4e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2000 -530 0 0 {name=l29 lab=vbf}
C {devices/lab_pin.sym} 2000 -470 0 0 {name=l30 lab=cf}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -400 0 0 {name=MCF model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.13e-6 ng=4 m=1
as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l31 lab=cf}
C {devices/lab_pin.sym} 1960 -400 0 0 {name=l32 lab=dirbuf}
C {devices/lab_pin.sym} 2000 -400 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 -250 0 0 {name=RCR w=4e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2000 -280 0 0 {name=l35 lab=vbr}
C {devices/lab_pin.sym} 2000 -220 0 0 {name=l36 lab=cr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -150 0 0 {name=MCR model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.13e-6 ng=4 m=1
as=5.3e-12 ad=3.8e-12 ps=32.12e-6 pd=21.52e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2000 -180 0 1 {name=l37 lab=cr}
C {devices/lab_pin.sym} 1960 -150 0 0 {name=l38 lab=dirb}
C {devices/lab_pin.sym} 2000 -150 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=l40 lab=vss}
T {RCF and RCR (rppd 4u/3.5u, 244 ohm simulated) set the fall of the off line with the line capacitance,
a time constant of 7 ns at typical. This slows the old devices enough that the chokes lift their
collector lines by 0.13 V at most (fast_cold). MCF and MCR (20u/0.13u in 4 fingers, 32 ohm) stay small
against the rppd.} 1960 -60 0 0 0.25 0.25 {}
T {line decoupling} -40 -10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=CDF[1:4] model=sg13_lv_nmos spiceprefix=X w=100e-6 l=5e-6 ng=2 m=1
as=34e-12 ad=19e-12 ps=201.36e-6 pd=100.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 70 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l41g lab=vbf}
C {devices/lab_pin.sym} 20 100 0 1 {name=l41b lab=vss}
C {devices/lab_pin.sym} 20 130 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=CDR[1:4] model=sg13_lv_nmos spiceprefix=X w=100e-6 l=5e-6 ng=2 m=1
as=34e-12 ad=19e-12 ps=201.36e-6 pd=100.76e-6
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 70 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l43g lab=vbr}
C {devices/lab_pin.sym} 220 100 0 1 {name=l43b lab=vss}
C {devices/lab_pin.sym} 220 130 0 1 {name=l44 lab=vss}
T {CDF and CDR are 4 thin-oxide NMOS capacitors on each line (100u/5u in 2 fingers of 50u, 6.2 pF each
at 0.95 V, 24.8 pF in all), the charge of the former three 74u MiMs in a twelfth of the area. They are
the RF ground of the base resistors. When a switch closes onto an empty line, iref charging them ramps
the line over 8 to 13 ns. Fingers 5u long keep the channel's own RC corner near 1 GHz. Two fingers
per capacitor keep the extracted core to 2 PSP instances each, and the gate and channel resistance
of the wide fingers do not matter on a DC decoupling node.} 340 70 0 0 0.25 0.25 {}
