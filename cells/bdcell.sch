v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=outer}
C {devices/iopin.sym} -560 -530 0 0 {name=p2 lab=inner}
C {devices/iopin.sym} -560 -500 0 0 {name=p3 lab=bias_in}
C {devices/iopin.sym} -560 -470 0 0 {name=p4 lab=bias_out}
C {devices/iopin.sym} -560 -440 0 0 {name=p5 lab=vss}
T {bdcell: one tap of a bidirectional distributed stage} -560 -720 0 0 0.5 0.5 {}
T {inward device outer -> inner, outward device inner -> outer; one of them is on, set by the bias lines.} -560 -670 0 0 0.3 0.3 {}
T {Unit device: npn13G2 Nx=1 at 0.5 mA, each with its own rppd ballast 4.5u/0.5u (44 ohm, simulated).
A device of N units is an instance array of N, never m=, so each unit draws its own mismatch.} -560 -400 0 0 0.25 0.25 {}
T {Base resistors are one value per unit, 4 kohm / units: the bias reference is 4 units behind 1 kohm,
so its base-current drop tracks theirs by construction.} -560 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 -240 0 0 {name=CCI model=cap_cmim w=12.86e-6 l=12.86e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l1 lab=outer}
C {sg13g2_pr/rppd.sym} -40 -240 0 0 {name=RBI w=2e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l2 lab=bias_in}
N -200 -210 -200 -140 {lab=bi}
N -40 -210 -40 -140 {lab=bi}
N -200 -140 -140 -140 {lab=bi}
N -140 -140 -40 -140 {lab=bi}
N -40 -140 140 -140 {lab=bi}
C {sg13g2_pr/npn13G2.sym} 160 -140 0 0 {name=QI[1:12] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 180 -170 0 1 {name=l5 lab=inner}
C {devices/lab_pin.sym} 180 -140 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 -110 0 1 {name=l7 lab=ei[1:12]}
C {sg13g2_pr/rppd.sym} 180 -40 0 0 {name=REI[1:12] w=4.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 180 -70 0 0 {name=l8 lab=ei[1:12]}
C {devices/lab_pin.sym} 180 -10 0 0 {name=l9 lab=vss}
T {inward (input stage): 12 units, 6 mA, 69 mS at 10 GHz behind the coupling divider (bdcell bench, tt); carries gain, sets the noise} 320 -170 0 0 0.25 0.25 {}
T {CCI 250 fF (12.86u square): divider with Cpi, so the outer line sees a small, DIR-steady load} 320 -145 0 0 0.25 0.25 {}
T {RBI 333 ohm = 4k/12 (2u/2.3u, 332 ohm simulated); 2u wide so that its head has six contacts, since the extraction joins the bases at its end} 320 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=CCO model=cap_cmim w=7.25e-6 l=7.25e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -200 70 0 0 {name=l10 lab=inner}
C {sg13g2_pr/rppd.sym} -40 100 0 0 {name=RBO w=2e-6 l=4.15e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -40 70 0 0 {name=l11 lab=bias_out}
N -200 130 -200 200 {lab=bo}
N -40 130 -40 200 {lab=bo}
N -200 200 -140 200 {lab=bo}
N -140 200 -40 200 {lab=bo}
N -40 200 140 200 {lab=bo}
C {sg13g2_pr/npn13G2.sym} 160 200 0 0 {name=QO[1:7] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 180 170 0 1 {name=l14 lab=outer}
C {devices/lab_pin.sym} 180 200 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 180 230 0 1 {name=l16 lab=eo[1:7]}
C {sg13g2_pr/rppd.sym} 180 300 0 0 {name=REO[1:7] w=4.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 180 270 0 0 {name=l17 lab=eo[1:7]}
C {devices/lab_pin.sym} 180 330 0 0 {name=l18 lab=vss}
T {outward (output stage): 7 units, 3.5 mA, 33 mS at 10 GHz (bdcell bench, tt); sized from the collector-peak limit} 320 170 0 0 0.25 0.25 {}
T {CCO 80 fF (7.25u square)} 320 195 0 0 0.25 0.25 {}
T {RBO 571 ohm = 4k/7 (2u/4.15u, 571 ohm simulated); 2u wide, as RBI} 320 220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 460 0 0 {name=CPO model=cap_cmim w=5.46e-6 l=5.46e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -200 430 0 0 {name=l19 lab=outer}
C {devices/lab_pin.sym} -200 490 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -40 460 0 0 {name=CPI model=cap_cmim w=3.22e-6 l=3.22e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -40 430 0 0 {name=l21 lab=inner}
C {devices/lab_pin.sym} -40 490 0 0 {name=l22 lab=vss}
T {tap padding: each tap wants 100 fF to hold both lines at 40 to 60 ohm in either DIR mode, and the drawn wiring gives part of it
(core extracted with wiring capacitance, tt): CPO 45.6 fF (5.46u square) is 100 fF less the 55 fF of an outer tap (mean of oa1 and oa2),
CPI 16.1 fF (3.22u square) is 100 fF less the 84 fF of an inner tap (mean of ia1 and ia2). The term's feed resistor keeps the lighter
inner lines' swing at x and y clear of 1.6 V} 120 440 0 0 0.25 0.25 {}
