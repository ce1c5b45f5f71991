* CAUDA bdcell block bench

.include ../src/ind.spice
.param lline=0.6n lchoke=5n

* outer line: port 1, half section, the tap, half section, term and choke
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
CB1 p1 o0 100p
XLO1 o0 outer ind l={lline/2}
XLO2 outer o1 ind l={lline/2}
XTO o1 0 term
VMO vdd ko 0
XKO ko o1 ind l={lchoke}

* inner line: term and choke, half section, the tap, half section, port 2
V2 p2 0 dc 0 ac 0 portnum 2 z0 50 sin(0 0 10g)
CB2 p2 i0 100p
XLI1 i0 inner ind l={lline/2}
XLI2 inner i1 ind l={lline/2}
XTI i1 0 term
VMI vdd ki 0
XKI ki i1 ind l={lchoke}

* bias cell with the bench's reference, supply and direction sources
.include sources.spice
.param dirv=0
Vdir dsrc 0 {dirv*vdd}
XBI iref dir vbias_f vbias_r vdd 0 bias
XDC vdd 0 decap

* the cell: stage A wiring, inward device on
X1 outer inner vbias_f vbias_r 0 bdcell

* collector shorts for Gm: 1 uF AC grounds, switched onto the taps
RSI2 inner nsi 1e9
VGI nsi csi 0
CSI csi 0 1u
RSO2 outer nso 1e9
VGO nso cso 0
CSO cso 0 1u

.control
set num_threads=1
* inward device on: outer (port 1) to inner (port 2)
op
let i_unit_in_ma = i(vmi)/12*1e3
print i_unit_in_ma
sp lin 1 10g 10g
let gain_in_db = db(s_2_1)
print gain_in_db
alter rsi2 1m
ac lin 1 10g 10g
let gm_in_ms = mag(i(vgi))/mag(v(outer))*1e3
print gm_in_ms
alter rsi2 1e9

* outward device on: inner (port 2) to outer (port 1)
alterparam dirv=1
reset
op
let i_unit_out_ma = i(vmo)/7*1e3
print i_unit_out_ma
sp lin 1 10g 10g
let gain_out_db = db(s_1_2)
print gain_out_db
* drive for -5 dBm (0.316 mW) into port 1 from the small-signal gain
let amp = sqrt(8*50*0.316228e-3)/mag(s_1_2)
set amp = "$&amp"
alter v1 acmag=0
alter v2 acmag=1
alter rso2 1m
ac lin 1 10g 10g
let gm_out_ms = mag(i(vgo))/mag(v(inner))*1e3
print gm_out_ms
alter rso2 1e9

* outward collector peak at -5 dBm into port 1: the drive starts from the
* small-signal gain and is rescaled by the power that each run gave.
* Gear integration: with the mismatch models, trapezoidal takes 50 times as long.
option method=gear
repeat 3
  alter @v2[sin] = [ 0 $amp 10g ]
  tran 0.5p 2n 0 2p
  linearize v(p1) v(outer)
  let win = time ge 1n
  let vre = mean(v(p1)*cos(2*pi*10g*time)*win)/mean(win)*2
  let vim = mean(v(p1)*sin(2*pi*10g*time)*win)/mean(win)*2
  let pout = (vre^2+vim^2)/100
  let amp = $amp*sqrt(0.316228e-3/pout)
  set amp = "$&amp"
end
let pout_dbm = 10*log10(pout/1e-3)
let vc_peak_v = vecmax(v(outer)*win)
print pout_dbm
print vc_peak_v
.endc
.end
