* CAUDA dcblock insertion loss

* the pad side is at ground and the line side at the supply
V1 pad 0 dc 0 ac 1 portnum 1 z0 50
V2 line 0 dc {vdd} ac 0 portnum 2 z0 50
X1 pad line dcblock

.control
set num_threads=1
let Rbase = 50
* the band's low edge, where CB's reactance is largest
sp lin 1 7g 7g
let loss_db = -db(s_2_1)
print loss_db

* Y-matrix at 10 GHz for the behavioural model, pad side first
sp lin 1 10g 10g
let delta = (1 + s_1_1)*(1 + s_2_2) - s_1_2*s_2_1
let ypp = ((1 - s_1_1)*(1 + s_2_2) + s_1_2*s_2_1)/delta/50*1e3
let ypl = -2*s_1_2/delta/50*1e3
let ylp = -2*s_2_1/delta/50*1e3
let yll = ((1 + s_1_1)*(1 - s_2_2) + s_1_2*s_2_1)/delta/50*1e3
let y_pp_re_ms = real(ypp)
let y_pp_im_ms = imag(ypp)
let y_pl_re_ms = real(ypl)
let y_pl_im_ms = imag(ypl)
let y_lp_re_ms = real(ylp)
let y_lp_im_ms = imag(ylp)
let y_ll_re_ms = real(yll)
let y_ll_im_ms = imag(yll)
print y_pp_re_ms y_pp_im_ms y_pl_re_ms y_pl_im_ms
print y_lp_re_ms y_lp_im_ms y_ll_re_ms y_ll_im_ms
.endc

.end
