// LICA behavioural model: a unilateral two-port with the macro's pins, for
// system simulation at one corner. Its parameters come from benches/model.py.

`include "constants.vams"
`include "disciplines.vams"

module lica_model(rfin, rfout, en, iref, vdd, vss);
  inout rfin, rfout, en, iref, vdd, vss;
  electrical rfin, rfout, en, iref, vdd, vss;

  // input match, gate node and first-stage resonator
  electrical n_in, n_r, g, u1, v1, d1;
  // second-stage pole, d3 node and the forward output match into 50 ohm
  electrical q2, d3, n5, m, ml6, n7, t;
  // output match seen from RFOUT, and its copy driven by the forward path
  electrical tb, o1, o2, o3, p1, p2, p3;
  // bias and enable states
  electrical vb, ng1, ng3;

  // input one-port: pad capacitance, then series R, L and the gate capacitance
  parameter real r_in = 40 from (0:inf);          // ohm
  parameter real l_in = 2.8e-9 from (0:inf);      // H
  parameter real c_in = 0.7e-12 from (0:inf);     // F
  parameter real c_pad = 0.15e-12 from [0:inf);   // F
  parameter real c_miller = 5e-15 from [0:inf);   // F, gate to d1

  // first stage: d1 = -k1 * band-pass(f1, q1) * v(g)
  parameter real k1 = 30 from (0:inf);            // V/V at resonance
  parameter real f1 = 3.7e9 from (0:inf);         // Hz
  parameter real q1 = 2 from (0:inf);

  // second stage: current gm2 * d1 / (1 + s / (2 pi f2)) into d3
  parameter real gm2 = 30e-3 from (0:inf);        // S
  parameter real f2 = 20e9 from (0:inf);          // Hz

  // d3 node: conductance, capacitance and the lossy load coil to AC ground
  parameter real g_d3 = 7e-3 from (0:inf);          // S
  parameter real c_d3 = 0.3e-12 from [0:inf);       // F
  parameter real l5 = 3.4e-9 from (0:inf);        // H
  parameter real r5 = 8.6 from [0:inf);           // ohm

  // forward match from d3 into an internal 50 ohm: series C5, shunt L6, series L7, shunt C6
  parameter real c5 = 0.7e-12 from (0:inf);       // F
  parameter real l6 = 7e-9 from (0:inf);          // H
  parameter real r6 = 17.8 from [0:inf);          // ohm
  parameter real l7 = 0.12e-9 from (0:inf);       // H
  parameter real r7 = 0.3 from [0:inf);           // ohm
  parameter real c6 = 0.23e-12 from [0:inf);      // F

  // output one-port: series R, L, C and a parallel R, L, C
  parameter real ro_s = 10 from [0:inf);          // ohm
  parameter real lo_s = 1e-9 from (0:inf);        // H
  parameter real co_s = 1e-12 from (0:inf);       // F
  parameter real ro_p = 120 from (0:inf);         // ohm
  parameter real lo_p = 1.4e-9 from (0:inf);      // H
  parameter real co_p = 0.7e-12 from (0:inf);     // F

  // compression: cubic current k3 * v(d3)^3 out of the d3 node
  parameter real k3 = 0 from [0:inf);             // A/V^3

  // white noise: a voltage in series with RFIN, a current at the gate and a voltage at d1
  parameter real sv_in = 0 from [0:inf);          // V^2/Hz
  parameter real si_g = 0 from [0:inf);           // A^2/Hz
  parameter real sv_d1 = 0 from [0:inf);          // V^2/Hz

  // bias: the reference switch, the diode of the mirror and the two gate resistors
  parameter real g_sref = 5e-3 from (0:inf);      // S, IREF to vb
  parameter real c_vb = 3e-12 from (0:inf);       // F
  parameter real iref0 = 200e-6 from (0:inf);     // A, reference at which vb = vb0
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


  branch (n_r, g) b_lin;
  branch (ml6, vss) b_l6;
  branch (m, n7) b_l7;
  branch (d3, n5) b_l5;
  branch (o1, o2) b_los;
  branch (o3, vss) b_lop;
  branch (p1, p2) b_lcs;
  branch (p3, vss) b_lcp;

  real w1, w2, u, en_on, x1, x3, gain1, gain3, law1, law3, vd1;

  analog function real softplus;
    input x;
    real x;
    softplus = (x > 30) ? x : ln(1 + exp(x));
  endfunction

  analog function real logistic;
    input x;
    real x;
    logistic = 1 / (1 + exp(-x));
  endfunction

  analog begin
    w1 = `M_TWO_PI * f1;
    w2 = `M_TWO_PI * f2;

    // Enable: 0 below a quarter of VDD, 1 above three quarters, smooth between and
    // no event. A steeper step makes the states too stiff at a fast EN edge.
    u = min(max((V(en, vss) - 0.25 * V(vdd, vss)) / (0.5 * V(vdd, vss)), 0), 1);
    en_on = u * u * (3 - 2 * u);

    // bias states: vb charged from IREF through Sref, g1 and g3 through their resistors
    x1 = (V(vb, vss) - vt1) / vs1;
    law1 = pow(softplus(x1) / softplus((vb0 - vt1) / vs1), 2);
    I(iref, vb) <+ en_on * g_sref * V(iref, vb);
    I(vb, vss) <+ c_vb * ddt(V(vb, vss)) + en_on * iref0 * law1 + (1 - en_on) * g_off * V(vb, vss);
    I(vb, ng1) <+ V(vb, ng1) / rg1;
    I(ng1, vss) <+ c_g1 * ddt(V(ng1, vss)) + (1 - en_on) * g_off * V(ng1, vss);
    I(vb, ng3) <+ V(vb, ng3) / rg2;
    I(ng3, vss) <+ c_g3 * ddt(V(ng3, vss)) + (1 - en_on) * g_off * V(ng3, vss);

    // stage gains go as the square root of the stage currents, as gm of a square law does
    x1 = (V(ng1, vss) - vt1) / vs1;
    x3 = (V(ng3, vss) - vt3) / vs3;
    gain1 = softplus(x1) / softplus((vb0 - vt1) / vs1);
    gain3 = softplus(x3) / softplus((vb0 - vt3) / vs3);
    law1 = gain1 * gain1;
    law3 = gain3 * gain3;

    // supply current, scaled with the supply so that it vanishes with VDD
    I(vdd, vss) <+ (en_on * (i1 * law1 + i3 * law3 + i_rest) + (1 - en_on) * i_off)
                   * V(vdd, vss) / vdd0;

    // input one-port
    V(rfin, n_in) <+ white_noise(sv_in, "input");
    I(n_in, vss) <+ c_pad * ddt(V(n_in, vss));
    I(n_in, n_r) <+ V(n_in, n_r) / r_in;
    V(b_lin) <+ l_in * ddt(I(b_lin));
    I(g, vss) <+ c_in * ddt(V(g, vss)) + c_miller * ddt(V(g, vss) - V(d1, vss));
    I(g, vss) <+ white_noise(si_g, "gate");

    // first stage: band-pass state pair u1, v1 driven by the gate voltage
    I(u1, vss) <+ ddt(V(u1, vss)) / w1 - V(v1, vss);
    I(v1, vss) <+ ddt(V(v1, vss)) / w1 - (en_on * gain1 * gain3 * V(g, vss) - V(u1, vss) - V(v1, vss) / q1);
    vd1 = -k1 * V(v1, vss) / q1;
    I(d1, vss) <+ V(d1, vss) - vd1;
    I(d1, vss) <+ white_noise(sv_d1, "d1");

    // second stage
    I(q2, vss) <+ V(q2, vss) - V(d1, vss) + ddt(V(q2, vss)) / w2;
    I(d3, vss) <+ gm2 * V(q2, vss);

    // d3 node with its cubic
    I(d3, vss) <+ g_d3 * V(d3, vss) + c_d3 * ddt(V(d3, vss)) + k3 * pow(V(d3, vss), 3);
    V(b_l5) <+ l5 * ddt(I(b_l5));
    I(n5, vss) <+ V(n5, vss) / max(r5, 1e-6);

    // forward match into 50 ohm; t is what RFOUT shows into a 50 ohm load
    I(d3, m) <+ c5 * ddt(V(d3, m));
    I(m, ml6) <+ V(m, ml6) / max(r6, 1e-6);
    V(b_l6) <+ l6 * ddt(I(b_l6));
    V(b_l7) <+ l7 * ddt(I(b_l7)) + r7 * I(b_l7);
    I(n7, vss) <+ c6 * ddt(V(n7, vss));
    V(n7, t) <+ 0;
    I(t, vss) <+ V(t, vss) / 50;

    // output one-port at RFOUT
    I(rfout, o1) <+ V(rfout, o1) / max(ro_s, 1e-6);
    V(b_los) <+ lo_s * ddt(I(b_los));
    I(o2, o3) <+ co_s * ddt(V(o2, o3));
    I(o3, vss) <+ V(o3, vss) / ro_p + co_p * ddt(V(o3, vss));
    V(b_lop) <+ lo_p * ddt(I(b_lop));

    // its copy, driven by t through a buffer, sets the Norton current at RFOUT so
    // that a 50 ohm load sees v(t) while any other load sees the one-port above
    V(tb, vss) <+ V(t, vss);
    I(tb, p1) <+ V(tb, p1) / max(ro_s, 1e-6);
    V(b_lcs) <+ lo_s * ddt(I(b_lcs));
    I(p2, p3) <+ co_s * ddt(V(p2, p3));
    I(p3, vss) <+ V(p3, vss) / ro_p + co_p * ddt(V(p3, vss));
    V(b_lcp) <+ lo_p * ddt(I(b_lcp));
    I(rfout, vss) <+ -(V(t, vss) / 50 + I(tb, p1));
  end
endmodule
