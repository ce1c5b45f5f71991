v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -560 0 0 {name=p1 lab=line}
C {devices/iopin.sym} -560 -530 0 0 {name=p2 lab=feed}
C {devices/iopin.sym} -560 -500 0 0 {name=p3 lab=vss}
T {term: line termination} -560 -720 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} -300 -520 0 0 {name=RT w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -300 -550 0 0 {name=l1 lab=line}
C {devices/lab_pin.sym} -300 -490 0 0 {name=l2 lab=mid}
C {sg13g2_pr/cap_cmim.sym} -300 -420 0 0 {name=CT[1:2] model=cap_cmim w=57e-6 l=57e-6 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} -300 -450 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} -300 -390 0 0 {name=l4 lab=vss}
T {RT 50 ohm, the line impedance (rppd 8u/1.27u, 50.0 ohm simulated), 8u wide for current density at compression} -220 -560 0 0 0.25 0.25 {}
T {CT 2 x 4.9 pF (57u squares, under the kit's 75u MIM limit) to vss: blocks DC so the choke sets the collector bias; 1.6 ohm at 10 GHz} -220 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -300 -280 0 0 {name=RF w=40e-6 l=1.25e-6 model=rppd body=vss spiceprefix=X b=0
format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} -300 -310 0 0 {name=l5 lab=line}
C {devices/lab_pin.sym} -300 -250 0 0 {name=l6 lab=feed}
T {RF 9.9 ohm (rppd 40u/1.25u, 9.9 ohm simulated) feeds the line from its choke: it holds the line 70 to 120 mV below VDD at tt,
so that the collector swing at x and y stays clear of 1.6 V with the padding cut. 40u puts 116 contacts in each head,
34.8 mA at the kit's 0.3 mA a contact, and the body carries 48 mA at 1.2 mA/um}} -220 -320 0 0 0.25 0.25 {}
