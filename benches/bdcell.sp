* CAUDA bdcell block bench

.include ../src/ind.spice
.param lline=0.6n lchoke=5n

* outer line: port 1, half section, the tap, half section, term and choke
V1 p1 0 dc 0 ac 1 portnum 1 z0 50 sin(0 0 10g)
CB1 p1 o0 100p
XLO1 o0 outer ind l={lline/2}
XLO2 outer o1 ind l={lline/2}
XTO o1 fo 0 term
VMO vdd ko 0
XKO ko fo ind l={lchoke}

* inner line: term and choke, half section, the tap, half section, port 2
V2 p2 0 dc 0 ac 0 portnum 2 z0 50 sin(0 0 10g)
CB2 p2 i0 100p
XLI1 i0 inner ind l={lline/2}
XLI2 inner i1 ind l={lline/2}
XTI i1 fi 0 term
VMI vdd ki 0
XKI ki fi ind l={lchoke}

* bias cell with the bench's reference, supply and direction sources
.include sources.spice
.param dirv=0
Vdir dsrc 0 {dirv*vdd}
XBI iref dir vbias_f vbias_r vdd 0 bias
XDC vdd 0 decap

* the cell: stage A wiring, inward device on, its tap currents sensed
X1 outer_pin inner_pin vbias_f vbias_r 0 bdcell
VSO outer outer_pin 0
VSI inner inner_pin 0

* collector shorts for Gm: 1 uF AC grounds, switched onto the taps
RSI2 inner nsi 1e9
VGI nsi csi dc 0 ac 0
CSI csi 0 1u
RSO2 outer nso 1e9
VGO nso cso dc 0 ac 0
CSO cso 0 1u

* Gear integration: with the mismatch models, trapezoidal takes 50 times as
* long in the transient tests. Every node has 1 nS to ground, as in the
* boost deck, to keep the repeated operating points converging.
.options method=gear rshunt=1e9

.control
set num_threads=1

* inward device on: outer (port 1) to inner (port 2)
op
let i_unit_in_ma = i(vmi)/12*1e3
let v_bias_in_v = v(vbias_f)
print i_unit_in_ma v_bias_in_v
set unit = "$&i_unit_in_ma"
sp lin 1 10g 10g
let gain_in_db = db(s_2_1)
print gain_in_db
alter rsi2 1m
ac lin 1 10g 10g
let gm_in_ms = mag(i(vgi))/mag(v(outer))*1e3
print gm_in_ms
alter rsi2 1e9

* Y-matrix of the cell at 10 GHz: both taps held at AC ground by the
* shorts, which leave about 0.1 mV on the undriven tap, and driven in turn
alter v1 acmag=0
alter v2 acmag=0
alter rso2 1m
alter rsi2 1m
alter vgo acmag=1
ac lin 1 10g 10g
let yoo = i(vso)/v(outer)*1e3
let yio = i(vsi)/v(outer)*1e3
let y_in_oo_re_ms = real(yoo)
let y_in_oo_im_ms = imag(yoo)
let y_in_io_re_ms = real(yio)
let y_in_io_im_ms = imag(yio)
print y_in_oo_re_ms y_in_oo_im_ms y_in_io_re_ms y_in_io_im_ms
alter vgo acmag=0
alter vgi acmag=1
ac lin 1 10g 10g
let yoi = i(vso)/v(inner)*1e3
let yii = i(vsi)/v(inner)*1e3
let y_in_oi_re_ms = real(yoi)
let y_in_oi_im_ms = imag(yoi)
let y_in_ii_re_ms = real(yii)
let y_in_ii_im_ms = imag(yii)
print y_in_oi_re_ms y_in_oi_im_ms y_in_ii_re_ms y_in_ii_im_ms
alter vgi acmag=0
alter rso2 1e9
alter rsi2 1e9

* drive test: the input tap at twice the swing at which the device current
* would reach its bias, the output tap held by the short
alter v2 acmag=0
alter v1 acmag=1
alter rsi2 1m
ac lin 1 10g 10g
let gm_small = mag(i(vsi)/v(outer))
let drive_in_v = 2*12*$unit*1e-3/gm_small
let source_v = drive_in_v/mag(v(outer))
set source_v = "$&source_v"
set gm_small = "$&gm_small"
alter @v1[sin] = [ 0 $source_v 10g ]
tran 1p 1.5n 0 2p
linearize v(outer) i(vsi)
let win = time ge 1n
let vre = mean(v(outer)*cos(2*pi*10g*time)*win)/mean(win)*2
let vim = mean(v(outer)*sin(2*pi*10g*time)*win)/mean(win)*2
let ire = mean(i(vsi)*cos(2*pi*10g*time)*win)/mean(win)*2
let iim = mean(i(vsi)*sin(2*pi*10g*time)*win)/mean(win)*2
let drive_in_v = sqrt(vre^2 + vim^2)
let compression_in = sqrt(ire^2 + iim^2)/drive_in_v/$gm_small
print drive_in_v compression_in
alter @v1[sin] = [ 0 0 10g ]
alter rsi2 1e9

* transfer at a 5% lower reference, for the model's bias correction
alterparam iref_scale=0.95
reset
op
let i_unit_in_low_ma = i(vmi)/12*1e3
let v_bias_in_low_v = v(vbias_f)
print i_unit_in_low_ma v_bias_in_low_v
alter v2 acmag=0
alter v1 acmag=1
alter rsi2 1m
ac lin 1 10g 10g
let ylow = i(vsi)/v(outer)*1e3
let y_in_low_io_re_ms = real(ylow)
let y_in_low_io_im_ms = imag(ylow)
print y_in_low_io_re_ms y_in_low_io_im_ms
alter rsi2 1e9
alterparam iref_scale=1

* outward device on: inner (port 2) to outer (port 1)
alterparam dirv=1
reset
op
let i_unit_out_ma = i(vmo)/7*1e3
let v_bias_out_v = v(vbias_r)
print i_unit_out_ma v_bias_out_v
set unit = "$&i_unit_out_ma"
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

* Y-matrix of the cell at 10 GHz: both taps held at AC ground by the
* shorts, which leave about 0.1 mV on the undriven tap, and driven in turn
alter v1 acmag=0
alter v2 acmag=0
alter rso2 1m
alter rsi2 1m
alter vgo acmag=1
ac lin 1 10g 10g
let yoo = i(vso)/v(outer)*1e3
let yio = i(vsi)/v(outer)*1e3
let y_out_oo_re_ms = real(yoo)
let y_out_oo_im_ms = imag(yoo)
let y_out_io_re_ms = real(yio)
let y_out_io_im_ms = imag(yio)
print y_out_oo_re_ms y_out_oo_im_ms y_out_io_re_ms y_out_io_im_ms
alter vgo acmag=0
alter vgi acmag=1
ac lin 1 10g 10g
let yoi = i(vso)/v(inner)*1e3
let yii = i(vsi)/v(inner)*1e3
let y_out_oi_re_ms = real(yoi)
let y_out_oi_im_ms = imag(yoi)
let y_out_ii_re_ms = real(yii)
let y_out_ii_im_ms = imag(yii)
print y_out_oi_re_ms y_out_oi_im_ms y_out_ii_re_ms y_out_ii_im_ms
alter vgi acmag=0
alter rso2 1e9
alter rsi2 1e9

* drive test: the input tap at twice the swing at which the device current
* would reach its bias, the output tap held by the short
alter v1 acmag=0
alter v2 acmag=1
alter rso2 1m
ac lin 1 10g 10g
let gm_small = mag(i(vso)/v(inner))
let drive_out_v = 2*7*$unit*1e-3/gm_small
let source_v = drive_out_v/mag(v(inner))
set source_v = "$&source_v"
set gm_small = "$&gm_small"
alter @v2[sin] = [ 0 $source_v 10g ]
tran 1p 1.5n 0 2p
linearize v(inner) i(vso)
let win = time ge 1n
let vre = mean(v(inner)*cos(2*pi*10g*time)*win)/mean(win)*2
let vim = mean(v(inner)*sin(2*pi*10g*time)*win)/mean(win)*2
let ire = mean(i(vso)*cos(2*pi*10g*time)*win)/mean(win)*2
let iim = mean(i(vso)*sin(2*pi*10g*time)*win)/mean(win)*2
let drive_out_v = sqrt(vre^2 + vim^2)
let compression_out = sqrt(ire^2 + iim^2)/drive_out_v/$gm_small
print drive_out_v compression_out
alter @v2[sin] = [ 0 0 10g ]
alter rso2 1e9

* transfer at a 5% lower reference, for the model's bias correction
alterparam iref_scale=0.95
reset
op
let i_unit_out_low_ma = i(vmo)/7*1e3
let v_bias_out_low_v = v(vbias_r)
print i_unit_out_low_ma v_bias_out_low_v
alter v1 acmag=0
alter v2 acmag=1
alter rso2 1m
ac lin 1 10g 10g
let ylow = i(vso)/v(inner)*1e3
let y_out_low_oi_re_ms = real(ylow)
let y_out_low_oi_im_ms = imag(ylow)
print y_out_low_oi_re_ms y_out_low_oi_im_ms
alter rso2 1e9
alterparam iref_scale=1
reset

* outward collector peak at -5 dBm into port 1: the drive starts from the
* small-signal gain and is rescaled by the power that each run gave.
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
