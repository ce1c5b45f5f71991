* CAUDA boost block bench

.include ../src/ind.spice
.param lline=0.6n lchoke=5n

* x and y are the open ends of the inner lines: each is fed from a 50 ohm
* port (the line looking back) through a half section, with the choke at the port
V1 p1 0 dc 0 ac 1 portnum 1 z0 50 sin(0 0 10g)
CB1 p1 a 100p
VMX vdd kx 0
XKX kx a ind l={lchoke}
XLX a x ind l={lline/2}
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
CB2 p2 b 100p
VMY vdd ky 0
XKY ky b ind l={lchoke}
XLY b y ind l={lline/2}

* bias cell with the bench's reference, supply and direction sources
.include sources.spice
.param dirv=0
Vdir dsrc 0 {dirv*vdd}
XBI iref dir vbias_f vbias_r vdd 0 bias
XDC vdd 0 decap

* the cell, x to y on, its tap currents sensed
X1 x_pin y_pin vbias_f vbias_r 0 boost
VSX x x_pin 0
VSY y y_pin 0

* collector shorts for Gm: 1 uF AC grounds, switched onto x or y
RSHY y nsy 1e9
VGY nsy csy dc 0 ac 0
CSY csy 0 1u
RSHX x nsx 1e9
VGX nsx csx dc 0 ac 0
CSX csx 0 1u

* Gear integration: with the mismatch models, trapezoidal takes 50 times as
* long in the transient tests. Every node has 1 nS to ground, because the
* repeated operating points otherwise lost the bias cell's reference at
* slow_hot and at one mismatch sample.
.options method=gear rshunt=1e9

.control
set num_threads=1

* x to y
op
let i_unit_xy_ma = i(vmy)/16*1e3
let v_bias_xy_v = v(vbias_f)
print i_unit_xy_ma v_bias_xy_v
set unit = "$&i_unit_xy_ma"
sp lin 1 10g 10g
let gain_xy_db = db(s_2_1)
print gain_xy_db
alter rshy 1m
ac lin 1 10g 10g
let gm_xy_ms = mag(i(vgy))/mag(v(x))*1e3
print gm_xy_ms
alter rshy 1e9

* Y-matrix of the cell at 10 GHz: both taps held at AC ground by the
* shorts, which leave about 0.1 mV on the undriven tap, and driven in turn
alter v1 acmag=0
alter v2 acmag=0
alter rshx 1m
alter rshy 1m
alter vgx acmag=1
ac lin 1 10g 10g
let yxx = i(vsx)/v(x)*1e3
let yyx = i(vsy)/v(x)*1e3
let y_xy_xx_re_ms = real(yxx)
let y_xy_xx_im_ms = imag(yxx)
let y_xy_yx_re_ms = real(yyx)
let y_xy_yx_im_ms = imag(yyx)
print y_xy_xx_re_ms y_xy_xx_im_ms y_xy_yx_re_ms y_xy_yx_im_ms
alter vgx acmag=0
alter vgy acmag=1
ac lin 1 10g 10g
let yxy = i(vsx)/v(y)*1e3
let yyy = i(vsy)/v(y)*1e3
let y_xy_xy_re_ms = real(yxy)
let y_xy_xy_im_ms = imag(yxy)
let y_xy_yy_re_ms = real(yyy)
let y_xy_yy_im_ms = imag(yyy)
print y_xy_xy_re_ms y_xy_xy_im_ms y_xy_yy_re_ms y_xy_yy_im_ms
alter vgy acmag=0
alter rshx 1e9
alter rshy 1e9

* drive test: the input tap at twice the swing at which the device current
* would reach its bias, the output tap held by the short
alter v2 acmag=0
alter v1 acmag=1
alter rshy 1m
ac lin 1 10g 10g
let gm_small = mag(i(vsy)/v(x))
let drive_xy_v = 2*16*$unit*1e-3/gm_small
let source_v = drive_xy_v/mag(v(x))
set source_v = "$&source_v"
set gm_small = "$&gm_small"
alter @v1[sin] = [ 0 $source_v 10g ]
tran 1p 1.5n 0 2p
linearize v(x) i(vsy)
let win = time ge 1n
let vre = mean(v(x)*cos(2*pi*10g*time)*win)/mean(win)*2
let vim = mean(v(x)*sin(2*pi*10g*time)*win)/mean(win)*2
let ire = mean(i(vsy)*cos(2*pi*10g*time)*win)/mean(win)*2
let iim = mean(i(vsy)*sin(2*pi*10g*time)*win)/mean(win)*2
let drive_xy_v = sqrt(vre^2 + vim^2)
let compression_xy = sqrt(ire^2 + iim^2)/drive_xy_v/$gm_small
print drive_xy_v compression_xy
alter @v1[sin] = [ 0 0 10g ]
alter rshy 1e9

* transfer at a 5% lower reference, for the model's bias correction
alterparam iref_scale=0.95
reset
op
let i_unit_xy_low_ma = i(vmy)/16*1e3
let v_bias_xy_low_v = v(vbias_f)
print i_unit_xy_low_ma v_bias_xy_low_v
alter v2 acmag=0
alter v1 acmag=1
alter rshy 1m
ac lin 1 10g 10g
let ylow = i(vsy)/v(x)*1e3
let y_xy_low_yx_re_ms = real(ylow)
let y_xy_low_yx_im_ms = imag(ylow)
print y_xy_low_yx_re_ms y_xy_low_yx_im_ms
alter rshy 1e9
alterparam iref_scale=1

* y to x
alterparam dirv=1
reset
op
let i_unit_yx_ma = i(vmx)/16*1e3
let v_bias_yx_v = v(vbias_r)
print i_unit_yx_ma v_bias_yx_v
sp lin 1 10g 10g
let gain_yx_db = db(s_1_2)
print gain_yx_db
alter v1 acmag=0
alter v2 acmag=1
alter rshx 1m
ac lin 1 10g 10g
let gm_yx_ms = mag(i(vgx))/mag(v(y))*1e3
print gm_yx_ms
alter rshx 1e9

* Y-matrix of the cell at 10 GHz: both taps held at AC ground by the
* shorts, which leave about 0.1 mV on the undriven tap, and driven in turn
alter v1 acmag=0
alter v2 acmag=0
alter rshx 1m
alter rshy 1m
alter vgx acmag=1
ac lin 1 10g 10g
let yxx = i(vsx)/v(x)*1e3
let yyx = i(vsy)/v(x)*1e3
let y_yx_xx_re_ms = real(yxx)
let y_yx_xx_im_ms = imag(yxx)
let y_yx_yx_re_ms = real(yyx)
let y_yx_yx_im_ms = imag(yyx)
print y_yx_xx_re_ms y_yx_xx_im_ms y_yx_yx_re_ms y_yx_yx_im_ms
alter vgx acmag=0
alter vgy acmag=1
ac lin 1 10g 10g
let yxy = i(vsx)/v(y)*1e3
let yyy = i(vsy)/v(y)*1e3
let y_yx_xy_re_ms = real(yxy)
let y_yx_xy_im_ms = imag(yxy)
let y_yx_yy_re_ms = real(yyy)
let y_yx_yy_im_ms = imag(yyy)
print y_yx_xy_re_ms y_yx_xy_im_ms y_yx_yy_re_ms y_yx_yy_im_ms
alter vgy acmag=0
alter rshx 1e9
alter rshy 1e9

* transfer at a 5% lower reference, for the model's bias correction
alterparam iref_scale=0.95
reset
op
let i_unit_yx_low_ma = i(vmx)/16*1e3
let v_bias_yx_low_v = v(vbias_r)
print i_unit_yx_low_ma v_bias_yx_low_v
alter v1 acmag=0
alter v2 acmag=1
alter rshx 1m
ac lin 1 10g 10g
let ylow = i(vsx)/v(y)*1e3
let y_yx_low_xy_re_ms = real(ylow)
let y_yx_low_xy_im_ms = imag(ylow)
print y_yx_low_xy_re_ms y_yx_low_xy_im_ms
alter rshx 1e9
alterparam iref_scale=1
.endc
.end
