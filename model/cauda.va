// CAUDA behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Lumped inductor with a Q of q0 at f0, as the line inductors and chokes
`define IND(a, m, b, l) \
    V(a, m) <+ (l)*ddt(I(a, m)); \
    I(m, b) <+ V(m, b)/(rs_per_h*(l)); \
    I(a, b) <+ V(a, b)/rpar(l);

// Signal part of a tap: the tap less its own DC level, held on node n
`define TRACK(n, tap) \
    I(n, vss) <+ V(n, vss) - V(tap, vss) + tau_dc*ddt(V(n, vss));

// Two-port cell at taps p and q with dc levels dp and dq, from the
// Y-matrix entries held in gpp, cpp, gpq, cpq, gqp, cqp, gqq and cqq as
// conductance and capacitance. The transfer terms pass through the
// compression law of the device driven from each tap.
`define CELL(p, q, dp, dq, vsat_p, vsat_q) \
    vp = V(p, dp); \
    vq = V(q, dq); \
    fp = squash(vp, vsat_p); \
    fq = squash(vq, vsat_q); \
    I(p, vss) <+ gpp*vp + gpq*fq + ddt(cpp*vp + cpq*fq); \
    I(q, vss) <+ gqp*fp + gqq*vq + ddt(cqp*fp + cqq*vq);

module cauda_model(rfa, rfb, dir, iref, vdd, vss);
inout rfa, rfb, dir, iref, vdd, vss;
electrical rfa, rfb, dir, iref, vdd, vss;

// lines, port end to terminated end on the outer lines
electrical oa0, oa1, oa2, oa3, ia0, ia1, ia2, x, y, ib2, ib1, ib0, ob3, ob2, ob1, ob0;
electrical moa1, moa2, moa3, mia1, mia2, mia3, mib3, mib2, mib1, mob3, mob2, mob1;
electrical mkoa, mkia, mkib, mkob;
electrical bla, blb, toa, tia, tib, tob;
electrical doa1, doa2, dia1, dia2, dx, dy, dib2, dib1, dob2, dob1;

// line inductors and chokes
parameter real lline = 0.6n;
parameter real lchoke = 5n;
parameter real rs_per_h = 0.3e9;
parameter real q0 = 10;
parameter real f0 = 10e9;

// distributed cell, state a with the inward device on, b with the outward;
// index o is the outer tap and i the inner
parameter real bd_oo_g_a = 0, bd_oo_c_a = 0, bd_oi_g_a = 0, bd_oi_c_a = 0;
parameter real bd_io_g_a = 0, bd_io_c_a = 0, bd_ii_g_a = 0, bd_ii_c_a = 0;
parameter real bd_oo_g_b = 0, bd_oo_c_b = 0, bd_oi_g_b = 0, bd_oi_c_b = 0;
parameter real bd_io_g_b = 0, bd_io_c_b = 0, bd_ii_g_b = 0, bd_ii_c_b = 0;

// boost, state a with x to y on, b with y to x
parameter real bo_xx_g_a = 0, bo_xx_c_a = 0, bo_xy_g_a = 0, bo_xy_c_a = 0;
parameter real bo_yx_g_a = 0, bo_yx_c_a = 0, bo_yy_g_a = 0, bo_yy_c_a = 0;
parameter real bo_xx_g_b = 0, bo_xx_c_b = 0, bo_xy_g_b = 0, bo_xy_c_b = 0;
parameter real bo_yx_g_b = 0, bo_yx_c_b = 0, bo_yy_g_b = 0, bo_yy_c_b = 0;

// compression: input swing at which each device's current saturates
parameter real vsat_in = 0.1 from (0:inf);
parameter real vsat_out = 0.1 from (0:inf);
parameter real vsat_boost = 0.1 from (0:inf);

// DC block (series R and C, a shunt capacitance each side) and termination
parameter real block_r = 0, block_c = 1.8p, block_cpad = 0, block_cline = 0;
parameter real term_r = 50, term_c = 10p;

// wiring capacitance of the drawn core on each node
parameter real cw_rfa = 0, cw_rfb = 0;
parameter real cw_oa0 = 0, cw_oa1 = 0, cw_oa2 = 0, cw_oa3 = 0;
parameter real cw_ia0 = 0, cw_ia1 = 0, cw_ia2 = 0, cw_x = 0;
parameter real cw_y = 0, cw_ib2 = 0, cw_ib1 = 0, cw_ib0 = 0;
parameter real cw_ob3 = 0, cw_ob2 = 0, cw_ob1 = 0, cw_ob0 = 0;

// bias: unit current, the bias cell's own supply current, the iref pin,
// the DIR threshold as a share of VDD and its transition width
parameter real i_unit = 0.5m;
parameter real i_bias = 0;
parameter real r_iref = 400 from (0:inf);
parameter real dir_threshold = 0.5;
parameter real dir_width = 0.02 from (0:inf);
parameter real c_vdd = 0;
parameter real c_dir = 10f;

// time constant of the DC level under each tap
parameter real tau_dc = 1u from (0:inf);

real s, vp, vq, fp, fq;
real gpp, cpp, gpq, cpq, gqp, cqp, gqq, cqq;

// current-limited transfer: slope 1 at the origin, saturating at vsat
analog function real squash;
    input v, vsat;
    real v, vsat;
    begin
        squash = vsat*tanh(v/vsat);
    end
endfunction

// share w of state a and 1 - w of state b
analog function real blend;
    input w, a, b;
    real w, a, b;
    begin
        blend = w*a + (1 - w)*b;
    end
endfunction

analog function real rpar;
    input l;
    real l, rs, x0;
    begin
        rs = rs_per_h*l;
        x0 = 2*`M_PI*f0*l;
        rpar = (rs*rs + x0*x0)/(x0/q0 - rs);
    end
endfunction

analog begin
    // direction select: 1 forward (DIR low), 0 reverse
    s = 0.5*(1 - tanh((V(dir, vss) - dir_threshold*V(vdd, vss))/dir_width));

    // ports: DC block and wiring
    I(rfa, bla) <+ V(rfa, bla)/max(block_r, 1e-6);
    I(bla, oa0) <+ block_c*ddt(V(bla, oa0));
    I(rfb, blb) <+ V(rfb, blb)/max(block_r, 1e-6);
    I(blb, ob0) <+ block_c*ddt(V(blb, ob0));
    I(rfa, vss) <+ (block_cpad + cw_rfa)*ddt(V(rfa, vss));
    I(rfb, vss) <+ (block_cpad + cw_rfb)*ddt(V(rfb, vss));

    // outer line A, inner line A, inner line B, outer line B
    `IND(oa0, moa1, oa1, lline/2)
    `IND(oa1, moa2, oa2, lline)
    `IND(oa2, moa3, oa3, lline/2)
    `IND(ia0, mia1, ia1, lline/2)
    `IND(ia1, mia2, ia2, lline)
    `IND(ia2, mia3, x, lline/2)
    `IND(y, mib3, ib2, lline/2)
    `IND(ib2, mib2, ib1, lline)
    `IND(ib1, mib1, ib0, lline/2)
    `IND(ob3, mob3, ob2, lline/2)
    `IND(ob2, mob2, ob1, lline)
    `IND(ob1, mob1, ob0, lline/2)

    // chokes from VDD to the terminated ends
    `IND(vdd, mkoa, oa3, lchoke)
    `IND(vdd, mkia, ia0, lchoke)
    `IND(vdd, mkib, ib0, lchoke)
    `IND(vdd, mkob, ob3, lchoke)

    // terminations, AC-coupled
    I(oa3, toa) <+ V(oa3, toa)/term_r;
    I(toa, vss) <+ term_c*ddt(V(toa, vss));
    I(ia0, tia) <+ V(ia0, tia)/term_r;
    I(tia, vss) <+ term_c*ddt(V(tia, vss));
    I(ib0, tib) <+ V(ib0, tib)/term_r;
    I(tib, vss) <+ term_c*ddt(V(tib, vss));
    I(ob3, tob) <+ V(ob3, tob)/term_r;
    I(tob, vss) <+ term_c*ddt(V(tob, vss));

    // wiring on the lines
    I(oa0, vss) <+ (cw_oa0 + block_cline)*ddt(V(oa0, vss));
    I(oa1, vss) <+ cw_oa1*ddt(V(oa1, vss));
    I(oa2, vss) <+ cw_oa2*ddt(V(oa2, vss));
    I(oa3, vss) <+ cw_oa3*ddt(V(oa3, vss));
    I(ia0, vss) <+ cw_ia0*ddt(V(ia0, vss));
    I(ia1, vss) <+ cw_ia1*ddt(V(ia1, vss));
    I(ia2, vss) <+ cw_ia2*ddt(V(ia2, vss));
    I(x, vss) <+ cw_x*ddt(V(x, vss));
    I(y, vss) <+ cw_y*ddt(V(y, vss));
    I(ib2, vss) <+ cw_ib2*ddt(V(ib2, vss));
    I(ib1, vss) <+ cw_ib1*ddt(V(ib1, vss));
    I(ib0, vss) <+ cw_ib0*ddt(V(ib0, vss));
    I(ob3, vss) <+ cw_ob3*ddt(V(ob3, vss));
    I(ob2, vss) <+ cw_ob2*ddt(V(ob2, vss));
    I(ob1, vss) <+ cw_ob1*ddt(V(ob1, vss));
    I(ob0, vss) <+ (cw_ob0 + block_cline)*ddt(V(ob0, vss));

    // DC level under each cell tap
    `TRACK(doa1, oa1)
    `TRACK(doa2, oa2)
    `TRACK(dia1, ia1)
    `TRACK(dia2, ia2)
    `TRACK(dx, x)
    `TRACK(dy, y)
    `TRACK(dib2, ib2)
    `TRACK(dib1, ib1)
    `TRACK(dob2, ob2)
    `TRACK(dob1, ob1)

    // stage A: inward devices on when forward
    gpp = blend(s, bd_oo_g_a, bd_oo_g_b);
    cpp = blend(s, bd_oo_c_a, bd_oo_c_b);
    gpq = blend(s, bd_oi_g_a, bd_oi_g_b);
    cpq = blend(s, bd_oi_c_a, bd_oi_c_b);
    gqp = blend(s, bd_io_g_a, bd_io_g_b);
    cqp = blend(s, bd_io_c_a, bd_io_c_b);
    gqq = blend(s, bd_ii_g_a, bd_ii_g_b);
    cqq = blend(s, bd_ii_c_a, bd_ii_c_b);
    `CELL(oa1, ia1, doa1, dia1, vsat_in, vsat_out)
    `CELL(oa2, ia2, doa2, dia2, vsat_in, vsat_out)

    // stage B, the mirror image: outward devices on when forward
    gpp = blend(1 - s, bd_oo_g_a, bd_oo_g_b);
    cpp = blend(1 - s, bd_oo_c_a, bd_oo_c_b);
    gpq = blend(1 - s, bd_oi_g_a, bd_oi_g_b);
    cpq = blend(1 - s, bd_oi_c_a, bd_oi_c_b);
    gqp = blend(1 - s, bd_io_g_a, bd_io_g_b);
    cqp = blend(1 - s, bd_io_c_a, bd_io_c_b);
    gqq = blend(1 - s, bd_ii_g_a, bd_ii_g_b);
    cqq = blend(1 - s, bd_ii_c_a, bd_ii_c_b);
    `CELL(ob2, ib2, dob2, dib2, vsat_in, vsat_out)
    `CELL(ob1, ib1, dob1, dib1, vsat_in, vsat_out)

    // boost: x to y on when forward
    gpp = blend(s, bo_xx_g_a, bo_xx_g_b);
    cpp = blend(s, bo_xx_c_a, bo_xx_c_b);
    gpq = blend(s, bo_xy_g_a, bo_xy_g_b);
    cpq = blend(s, bo_xy_c_a, bo_xy_c_b);
    gqp = blend(s, bo_yx_g_a, bo_yx_g_b);
    cqp = blend(s, bo_yx_c_a, bo_yx_c_b);
    gqq = blend(s, bo_yy_g_a, bo_yy_g_b);
    cqq = blend(s, bo_yy_c_a, bo_yy_c_b);
    `CELL(x, y, dx, dy, vsat_boost, vsat_boost)

    // collector currents: 12 units an inward device, 7 an outward, 16 a
    // boost device, 54 in all in either direction
    I(ia1, vss) <+ 12*i_unit*s;
    I(ia2, vss) <+ 12*i_unit*s;
    I(oa1, vss) <+ 7*i_unit*(1 - s);
    I(oa2, vss) <+ 7*i_unit*(1 - s);
    I(y, vss) <+ 16*i_unit*s;
    I(x, vss) <+ 16*i_unit*(1 - s);
    I(ib1, vss) <+ 12*i_unit*(1 - s);
    I(ib2, vss) <+ 12*i_unit*(1 - s);
    I(ob1, vss) <+ 7*i_unit*s;
    I(ob2, vss) <+ 7*i_unit*s;

    // bias cell, supply decoupling and the pins it loads
    I(vdd, vss) <+ i_bias + c_vdd*ddt(V(vdd, vss));
    I(iref, vss) <+ V(iref, vss)/r_iref;
    I(dir, vss) <+ c_dir*ddt(V(dir, vss));
end
endmodule
