// LICA behavioural model with the macro's pins, for system simulation at one corner:
// a unilateral amplifier in high gain and a passive T in bypass. Its parameters come
// from benches/model.py.

`include "constants.vams"
`include "disciplines.vams"

module lica_model(rfin, rfout, en, byp, iref, vdd, vss);
  inout rfin, rfout, en, byp, iref, vdd, vss;
  electrical rfin, rfout, en, byp, iref, vdd, vss;

  // the amplifier's side of the input and output disconnects
  electrical ri, ro;

  // gate node and the first-stage resonator
  electrical n_r, g, u1, v1, d1;
  // M3's gate, the d3 load and its coil branch, the output high-pass and the voltage into 50 ohm
  electrical g3, d3, l3, uo, vo, t;
  // output match seen from RFOUT, and its copy driven by the forward path
  electrical tb, o1, o2, o3, p1, p2, p3;
  // bias and enable states
  electrical vb, ng1, ng3;
  // mode states, each a share of VDD: delayed BYP, disconnect gates, T series gates
  electrical bd, sa, st;
  // the T's middle node and its coil
  electrical bm, bl;

  // input one-port: pad capacitance, then series R, L and the gate capacitance
  parameter real r_in = 35 from (0:inf);          // ohm
  parameter real l_in = 2.3e-9 from (0:inf);      // H
  parameter real c_in = 0.8e-12 from (0:inf);     // F
  parameter real c_pad = 0.24e-12 from [0:inf);   // F

  // first stage: d1 = -k1 * band-pass(f1, q1) * (1 - s / (2 pi fz1)) * v(g); the zero in the
  // right half-plane is the gate-drain capacitance feeding the gate's swing forward to d1
  parameter real k1 = 10 from (0:inf);            // V/V at resonance
  parameter real f1 = 4.3e9 from (0:inf);         // Hz
  parameter real q1 = 1.6 from (0:inf);
  parameter real fz1 = 7e9 from (0:inf);          // Hz

  // coupling: the share of d1 that reaches M3's gate through Cc
  parameter real a2 = 0.66 from (0:inf);          // V/V

  // second stage: M3's current, gain3 (v - c3 v^3) of the g3 voltage v, into the d3 load
  // 1 / (1 + q3 (s/w3 + w3/(s + w5))), which peaks at f3 with gain k2 from g3 to d3 and
  // whose coil loses its Q below f5
  parameter real k2 = 2.9 from (0:inf);           // V/V at the peak
  parameter real f3 = 3.2e9 from (0:inf);         // Hz
  parameter real q3 = 0.9 from (0:inf);
  parameter real f5 = 0.3e9 from (0:inf);         // Hz
  parameter real c3 = 0 from (-inf:inf);          // 1/V^2; c3 > 0 compresses, c3 < 0 expands

  // output match: a second-order high-pass from d3 to the voltage into 50 ohm
  parameter real ao = 0.93 from (0:inf);          // V/V in the pass band
  parameter real fo = 1e9 from (0:inf);           // Hz
  parameter real qo = 0.25 from (0:inf);

  // output one-port: series R, L, C and a parallel R, L, C
  parameter real ro_s = 10 from [0:inf);          // ohm
  parameter real lo_s = 1e-9 from (0:inf);        // H
  parameter real co_s = 1e-12 from (0:inf);       // F
  parameter real ro_p = 120 from (0:inf);         // ohm
  parameter real lo_p = 1.4e-9 from (0:inf);      // H
  parameter real co_p = 0.7e-12 from (0:inf);     // F

  // white noise: a current at the gate and a voltage at d1
  parameter real si_g = 0 from [0:inf);           // A^2/Hz
  parameter real sv_d1 = 0 from [0:inf);          // V^2/Hz

  // bias: the reference switch, the diode of the mirror and the two gate resistors
  parameter real g_sref = 5e-3 from (0:inf);      // S, IREF to vb
  parameter real c_vb = 3e-12 from (0:inf);       // F
  parameter real iref0 = 355e-6 from (0:inf);     // A, reference at which vb = vb0
  parameter real vb0 = 0.66 from (0:inf);         // V
  parameter real rg1 = 2.8e3 from (0:inf);        // ohm
  parameter real c_g1 = 12e-12 from (0:inf);      // F
  parameter real rg2 = 4.3e3 from (0:inf);        // ohm
  parameter real c_g3 = 5e-12 from (0:inf);       // F
  parameter real g_off = 10e-3 from (0:inf);      // S, pull-downs in power-down

  // drain current laws, I = I0 * (softplus((v - vt) / vs) / softplus((vb0 - vt) / vs))^2
  parameter real vt1 = 0.35;                      // V
  parameter real vs1 = 0.03 from (0:inf);         // V
  parameter real vt3 = 0.35;                      // V
  parameter real vs3 = 0.03 from (0:inf);         // V

  // supply: stage currents at vb0, the rest when enabled, and the power-down current
  parameter real i1 = 8.6e-3 from [0:inf);        // A
  parameter real i3 = 3.3e-3 from [0:inf);        // A
  parameter real i_rest = 0.2e-3 from [0:inf);    // A
  parameter real i_off = 0.2e-6 from [0:inf);     // A
  parameter real vdd0 = 1.2 from (0:inf);         // V, supply of the fit

  // bypass T: series switches, and at the middle node the switch capacitance beside L8
  parameter real rb_in = 3 from (0:inf);          // ohm
  parameter real rb_out = 3 from (0:inf);         // ohm
  parameter real cb_mid = 0.5e-12 from (0:inf);   // F
  parameter real lb_mid = 3e-9 from (0:inf);      // H
  parameter real rb_mid = 5 from (0:inf);         // ohm

  // mode states: BYP delay of the decode, its threshold as a share of VDD, and the gates
  parameter real tau_bd = 25e-9 from (0:inf);     // s
  parameter real th_dec = 0.5 from (0.05:0.95);
  parameter real tau_dis = 4e-9 from (0:inf);     // s
  parameter real tau_t = 3e-9 from (0:inf);       // s
  parameter real w_dec = 0.1 from (0:0.5);        // width of the decode's step, share of VDD

  // a switch in the model: on conductance and leakage
  parameter real g_on = 1e3 from (0:inf);         // S
  parameter real g_leak = 1e-9 from (0:inf);      // S


  branch (n_r, g) b_lin;
  branch (o1, o2) b_los;
  branch (o3, vss) b_lop;
  branch (p1, p2) b_lcs;
  branch (p3, vss) b_lcp;
  branch (bm, bl) b_lbm;

  real w1, wz1, w3, w5, wo, en_on, x1, x3, gain1, gain3, law1, law3, drive1, vd1, v3, high;
  real v_dd, v_en, v_byp, v_bd, v_sa, v_st, byp_on, delayed, amp_on, t_on, w_amp, w_t;

  // 0 below a quarter of its range, 1 above three quarters, smooth between
  analog function real level;
    input x;
    real x, y;
    begin
      y = min(max((x - 0.25) / 0.5, 0), 1);
      level = y * y * (3 - 2 * y);
    end
  endfunction

  // a decode input against its threshold th, over a width w
  analog function real gate;
    input x, th, w;
    real x, th, w, y;
    begin
      y = min(max((x - th) / w + 0.5, 0), 1);
      gate = y * y * (3 - 2 * y);
    end
  endfunction

  analog function real softplus;
    input x;
    real x;
    softplus = (x > 30) ? x : ln(1 + exp(x));
  endfunction

  analog begin
    w1 = `M_TWO_PI * f1;
    wz1 = `M_TWO_PI * fz1;
    w3 = `M_TWO_PI * f3;
    w5 = `M_TWO_PI * f5;
    wo = `M_TWO_PI * fo;

    // EN and BYP as levels with no event. A steeper step makes the states too stiff at
    // a fast EN edge. Each pin is read once: OpenVAF miscompiles a probe read repeatedly
    // in one expression.
    v_dd = V(vdd, vss);
    v_en = V(en, vss);
    v_byp = V(byp, vss);
    en_on = level(v_en / v_dd);
    byp_on = level(v_byp / v_dd);

    // mode decode: the amplifier runs with EN high, BYP low and its delayed copy low; the
    // T closes with EN high, BYP high and its delayed copy high, so the modes break
    // before they make
    v_bd = V(bd, vss);
    I(bd, vss) <+ tau_bd * ddt(V(bd, vss)) + v_bd - byp_on;
    delayed = gate(v_bd, th_dec, w_dec);
    amp_on = en_on * (1 - byp_on) * gate(1 - v_bd, th_dec, w_dec);
    t_on = en_on * byp_on * delayed;

    // gates of the disconnects and of the T's series switches
    v_sa = V(sa, vss);
    v_st = V(st, vss);
    I(sa, vss) <+ tau_dis * ddt(V(sa, vss)) + v_sa - amp_on;
    I(st, vss) <+ tau_t * ddt(V(st, vss)) + v_st - t_on;
    w_amp = level(v_sa);
    w_t = level(v_st);

    // bias states: vb charged from IREF through Sref, g1 and g3 through their resistors;
    // the reference is cut whenever the amplifier is off, in power-down and in bypass
    x1 = (V(vb, vss) - vt1) / vs1;
    law1 = pow(softplus(x1) / softplus((vb0 - vt1) / vs1), 2);
    I(iref, vb) <+ amp_on * g_sref * V(iref, vb);
    I(vb, vss) <+ c_vb * ddt(V(vb, vss)) + amp_on * iref0 * law1 + (1 - amp_on) * g_off * V(vb, vss);
    I(vb, ng1) <+ V(vb, ng1) / rg1;
    I(ng1, vss) <+ c_g1 * ddt(V(ng1, vss)) + (1 - amp_on) * g_off * V(ng1, vss);
    I(vb, ng3) <+ V(vb, ng3) / rg2;
    I(ng3, vss) <+ c_g3 * ddt(V(ng3, vss)) + (1 - amp_on) * g_off * V(ng3, vss);

    // stage gains go as the square root of the stage currents, as gm of a square law does
    x1 = (V(ng1, vss) - vt1) / vs1;
    x3 = (V(ng3, vss) - vt3) / vs3;
    gain1 = softplus(x1) / softplus((vb0 - vt1) / vs1);
    gain3 = softplus(x3) / softplus((vb0 - vt3) / vs3);
    law1 = gain1 * gain1;
    law3 = gain3 * gain3;

    // Supply current, scaled with the supply so that it vanishes with VDD. It follows the
    // disconnects' gates rather than the decision: a step of the whole current on BYP's
    // edge stopped the fast corner's mode change with a timestep too small in the fixture's
    // supply inductance.
    I(vdd, vss) <+ (w_amp * (i1 * law1 + i3 * law3 + i_rest) + (1 - w_amp) * i_off) * v_dd / vdd0;

    // input and output disconnects
    I(rfin, ri) <+ (w_amp * g_on + g_leak) * V(rfin, ri);
    I(ro, rfout) <+ (w_amp * g_on + g_leak) * V(ro, rfout);

    // input one-port
    I(ri, vss) <+ c_pad * ddt(V(ri, vss));
    I(ri, n_r) <+ V(ri, n_r) / r_in;
    V(b_lin) <+ l_in * ddt(I(b_lin));
    I(g, vss) <+ c_in * ddt(V(g, vss));
    I(g, vss) <+ white_noise(si_g, "gate");

    // first stage: band-pass state pair u1, v1 driven by the gate voltage; s v1 / w1 is
    // drive1 - u1 - v1 / q1, which gives the zero without a derivative of its own
    drive1 = amp_on * gain1 * V(g, vss);
    I(u1, vss) <+ ddt(V(u1, vss)) / w1 - V(v1, vss);
    I(v1, vss) <+ ddt(V(v1, vss)) / w1 - (drive1 - V(u1, vss) - V(v1, vss) / q1);
    vd1 = -k1 / q1 * (V(v1, vss) - w1 / wz1 * (drive1 - V(u1, vss) - V(v1, vss) / q1));
    I(d1, vss) <+ V(d1, vss) - vd1;
    I(d1, vss) <+ white_noise(sv_d1, "d1");

    // coupling to M3's gate
    I(g3, vss) <+ V(g3, vss) - a2 * V(d1, vss);

    // second stage: M3's current with its cubic into the normalised d3 load, whose coil
    // branch l3 carries q3 w3 / (s + w5) of d3
    v3 = V(g3, vss);
    I(d3, vss) <+ V(d3, vss) + q3 / w3 * ddt(V(d3, vss)) + V(l3, vss) + k2 * gain3 * (v3 - c3 * v3 * v3 * v3);
    I(l3, vss) <+ ddt(V(l3, vss)) / w3 + w5 / w3 * V(l3, vss) - q3 * V(d3, vss);

    // output high-pass: states uo, vo; the high-pass output is d3 - uo - vo / qo
    I(uo, vss) <+ ddt(V(uo, vss)) / wo - V(vo, vss);
    I(vo, vss) <+ ddt(V(vo, vss)) / wo - (V(d3, vss) - V(uo, vss) - V(vo, vss) / qo);
    high = V(d3, vss) - V(uo, vss) - V(vo, vss) / qo;
    I(t, vss) <+ V(t, vss) - ao * high;

    // output one-port at RFOUT
    I(ro, o1) <+ V(ro, o1) / max(ro_s, 1e-6);
    V(b_los) <+ lo_s * ddt(I(b_los));
    I(o2, o3) <+ co_s * ddt(V(o2, o3));
    I(o3, vss) <+ V(o3, vss) / ro_p + co_p * ddt(V(o3, vss));
    V(b_lop) <+ lo_p * ddt(I(b_lop));

    // its copy, driven by t through a buffer, sets the Norton current at RFOUT so
    // that a 50 ohm load sees v(t) while any other load sees the one-port above;
    // both sit behind the output disconnect
    V(tb, vss) <+ V(t, vss);
    I(tb, p1) <+ V(tb, p1) / max(ro_s, 1e-6);
    V(b_lcs) <+ lo_s * ddt(I(b_lcs));
    I(p2, p3) <+ co_s * ddt(V(p2, p3));
    I(p3, vss) <+ V(p3, vss) / ro_p + co_p * ddt(V(p3, vss));
    V(b_lcp) <+ lo_p * ddt(I(b_lcp));
    I(ro, vss) <+ -(V(t, vss) / 50 + I(tb, p1));

    // bypass T, its series switches closing with the T's gates
    I(rfin, bm) <+ (w_t / rb_in + g_leak) * V(rfin, bm);
    I(bm, rfout) <+ (w_t / rb_out + g_leak) * V(bm, rfout);
    I(bm, vss) <+ cb_mid * ddt(V(bm, vss));
    V(b_lbm) <+ lb_mid * ddt(I(b_lbm));
    I(bl, vss) <+ V(bl, vss) / rb_mid;
  end
endmodule
