v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -560 -530 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -560 -500 0 0 {name=p3 lab=bias_xy}
C {devices/iopin.sym} -560 -470 0 0 {name=p4 lab=bias_yx}
C {devices/iopin.sym} -560 -440 0 0 {name=p5 lab=vss}
T {boost: gain-boost pair between inner lines A and B} -560 -720 0 0 0.5 0.5 {}
T {x -> y on bias_xy (forward), y -> x on bias_yx (reverse); the collector sees the 50 ohm of the next line.} -560 -670 0 0 0.3 0.3 {}
T {Unit device: npn13G2 Nx=1 at 0.5 mA, each with its own rppd ballast 4.5u/0.5u (44 ohm, simulated).
A device of N units is an instance array of N, never m=, so each unit draws its own mismatch.} -560 -400 0 0 0.25 0.25 {}
T {Base resistors are one value per unit, 4 kohm / units: the bias reference is 4 units behind 1 kohm,
so its base-current drop tracks theirs by construction.} -560 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 -240 0 0 {name=CCF model=cap_cmim w=8.11e-6 l=8.11e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l1 lab=x}
C {sg13g2_pr/rppd.sym} -40 -240 0 0 {name=RBF w=2e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l2 lab=bias_xy}
N -200 -210 -200 -140 {lab=bf}
N -40 -210 -40 -140 {lab=bf}
N -200 -140 -140 -140 {lab=bf}
N -140 -140 -40 -140 {lab=bf}
N -40 -140 140 -140 {lab=bf}
C {devices/lab_pin.sym} -140 -140 0 0 {name=l3 lab=bf}
C {sg13g2_pr/npn13G2.sym} 160 -140 0 0 {name=QF[1:16] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 180 -170 0 1 {name=l5 lab=y}
C {devices/lab_pin.sym} 180 -140 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 -110 0 1 {name=l7 lab=ef[1:16]}
C {sg13g2_pr/rppd.sym} 180 -40 0 0 {name=REF[1:16] w=4.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 180 -70 0 0 {name=l8 lab=ef[1:16]}
C {devices/lab_pin.sym} 180 -10 0 0 {name=l9 lab=vss}
T {x to y: 16 units, 8 mA, 58 mS at 10 GHz (boost bench, tt) into the 50 ohm of inner line B} 320 -170 0 0 0.25 0.25 {}
T {CCF 100 fF (8.11u square)} 320 -145 0 0 0.25 0.25 {}
T {RBF 250 ohm = 4k/16 (2u/1.67u, 251 ohm simulated); 2u wide so that its head has six contacts, since the extraction joins the bases at its end} 320 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=CCR model=cap_cmim w=8.11e-6 l=8.11e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -200 70 0 0 {name=l10 lab=y}
C {sg13g2_pr/rppd.sym} -40 100 0 0 {name=RBR w=2e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -40 70 0 0 {name=l11 lab=bias_yx}
N -200 130 -200 200 {lab=br}
N -40 130 -40 200 {lab=br}
N -200 200 -140 200 {lab=br}
N -140 200 -40 200 {lab=br}
N -40 200 140 200 {lab=br}
C {devices/lab_pin.sym} -140 200 0 0 {name=l12 lab=br}
C {sg13g2_pr/npn13G2.sym} 160 200 0 0 {name=QR[1:16] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 180 170 0 1 {name=l14 lab=x}
C {devices/lab_pin.sym} 180 200 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 180 230 0 1 {name=l16 lab=er[1:16]}
C {sg13g2_pr/rppd.sym} 180 300 0 0 {name=RER[1:16] w=4.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 180 270 0 0 {name=l17 lab=er[1:16]}
C {devices/lab_pin.sym} 180 330 0 0 {name=l18 lab=vss}
T {y to x: 16 units, 8 mA, 58 mS at 10 GHz (boost bench, tt) into the 50 ohm of inner line A} 320 170 0 0 0.25 0.25 {}
T {CCR 100 fF (8.11u square)} 320 195 0 0 0.25 0.25 {}
T {RBR 250 ohm = 4k/16 (2u/1.67u, 251 ohm simulated); 2u wide so that its head has six contacts, since the extraction joins the bases at its end} 320 220 0 0 0.25 0.25 {}
