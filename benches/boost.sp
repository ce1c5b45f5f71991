* CAUDA boost block bench

.include ../src/ind.spice
.param lline=0.6n lchoke=5n

* x and y are the open ends of the inner lines: each is fed from a 50 ohm
* port (the line looking back) through a half section, with the choke at the port
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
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

* the cell, x to y on
X1 x y vbias_f vbias_r 0 boost

* collector shorts for Gm: 1 uF AC grounds, switched onto x or y
RSHY y nsy 1e9
VGY nsy csy 0
CSY csy 0 1u
RSHX x nsx 1e9
VGX nsx csx 0
CSX csx 0 1u

.control
set num_threads=1
* x to y
op
let i_unit_xy_ma = i(vmy)/16*1e3
print i_unit_xy_ma
sp lin 1 10g 10g
let gain_xy_db = db(s_2_1)
print gain_xy_db
alter rshy 1m
ac lin 1 10g 10g
let gm_xy_ms = mag(i(vgy))/mag(v(x))*1e3
print gm_xy_ms
alter rshy 1e9

* y to x
alterparam dirv=1
reset
op
let i_unit_yx_ma = i(vmx)/16*1e3
print i_unit_yx_ma
sp lin 1 10g 10g
let gain_yx_db = db(s_1_2)
print gain_yx_db
alter v1 acmag=0
alter v2 acmag=1
alter rshx 1m
ac lin 1 10g 10g
let gm_yx_ms = mag(i(vgx))/mag(v(y))*1e3
print gm_yx_ms
.endc
.end
