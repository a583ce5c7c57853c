// Spilda channel: log-domain state equations of the 1 kHz, Q = 2 band-pass.
`include "disciplines.vams"
`include "constants.vams"

module spilda(iin, ibp, ilp, ihp, gnd);
  inout iin, ibp, ilp, ihp, gnd;
  electrical iin, ibp, ilp, ihp, gnd;
  electrical vg, vr, v1, v2, p1, p2;

  // BIAS
  parameter real io = 5e-9 from (0:inf);            // E unit's current at balance, node 1's I_B/4 (A)
  parameter real input_dc = 1.0 from (0:inf);       // log device's bias over I_O
  parameter real reference = 2.0 from (0:inf);      // reference diode's current over I_O
  parameter real damping = 0.5 from (0:inf);        // damping sink over I_O, 1/Q
  parameter real leak = 0.007 from [0:inf);         // LP leak over I_O

  // E CELLS
  // each cell's current per volt of gate, times n U_T over I_O, at the operating point below and with
  // its mirror where it has one
  parameter real n = 1.45 from (1:inf);             // E unit's slope factor at its bias
  parameter real gain_in = 0.5 from (0:inf);        // E+ from the input into node 1
  parameter real gain_r1 = 1.0 from (0:inf);        // E+ from the reference into node 1
  parameter real gain_21 = 1.0 from (0:inf);        // E- from node 2 out of node 1
  parameter real gain_12 = 1.0 from (0:inf);        // E+ from node 1 into node 2
  parameter real gain_r2 = 1.0 from (0:inf);        // E- from the reference out of node 2
  parameter real offset1 = 0.0;                     // E+ mirror's DC current beyond its signal gain, node 1, over I_O
  parameter real offset2 = 0.0;                     // node 2's
  parameter real early_e = 0.0 from [0:inf);        // E unit's current per volt of drain-source, relative (1/V)
  parameter real tracking1 = 1.0 from (0:1];        // source node 1's movement per volt of its state
  parameter real tracking2 = 1.0 from (0:1];        // source node 2's
  parameter real lag1 = 0.0 from [0:inf);           // E+ mirror's time constant into node 1 (s)
  parameter real lag2 = 0.0 from [0:inf);           // E+ mirror's time constant into node 2 (s)

  // TU DEVICES
  parameter real n_log = 1.45 from (1:inf);         // log device's slope factor
  parameter real n_out = 1.45 from (1:inf);         // reference diode's and expanders' slope factor

  // OPERATING POINT, gate voltages from VREF (V)
  parameter real vg0 = -0.026;                      // log device
  parameter real dv1 = 0.0;                         // node 1
  parameter real dv2 = 0.0;                         // node 2

  // CAPACITANCE AND LOSS
  parameter real c1 = 22e-12 from (0:inf);          // node 1 to ground near f0 (F)
  parameter real c2 = 22e-12 from (0:inf);          // node 2 to ground near f0 (F)
  parameter real c12 = 0.0 from [0:inf);            // between the states, through the E cells' gates (F)
  parameter real gate_share = 0.0 from [0:1);       // native gate's share of c1 and c2
  parameter real gate_slope = 0.0;                  // its relative change per volt of state (1/V)
  parameter real g1 = 0.0;                          // node 1's conductance besides its E cells (S)
  parameter real g2 = 0.0;                          // node 2's (S)
  parameter real c_ref = 1e-12 from (0:inf);        // VREF to ground (F)
  parameter real c_ref1 = 0.0 from [0:inf);         // VREF to source node 1 (F)
  parameter real c_ref2 = 0.0 from [0:inf);         // VREF to source node 2 (F)
  parameter real cin = 0.3e-12 from (0:inf);        // input node, referred to the log device's gate (F)

  // OUTPUTS
  parameter real mirror_hp = 1.0 from (0:inf);      // HP source mirror gain
  parameter real early = 0.0 from [0:inf);          // output conductance over output current, 1/V_A (1/V)
  parameter real vin_dc = 0.7;                      // input pin voltage (V)
  parameter real vout_dc = 1.0;                     // output pin voltage where the DC parts hold (V)

  branch (iin, gnd) pin;
  real vt, ve, mirror1, mirror2, m1, m2, x_in, x_r, e_in, e_r1, e_21, e_12, e_r2, s1, s2, bp, lp, hp;

  analog begin
    vt = $vt;
    ve = n*vt;
    mirror1 = gain_in + gain_r1 + offset1;
    mirror2 = gain_12 + offset2;

    // INPUT
    // The pin sits at vin_dc and takes the signal, which charges the input node until the log device
    // carries it on top of its bias.
    V(pin) <+ vin_dc;
    x_in = input_dc*io*limexp((V(vg, gnd) - vg0)/(n_log*vt));
    I(vg, gnd) <+ cin*ddt(V(vg, gnd));
    I(vg, gnd) <+ x_in - input_dc*io - I(pin);

    // REFERENCE
    // The diode carries its bias. The reference E cells' gates load it towards their source nodes.
    x_r = reference*io*limexp(V(vr, gnd)/(n_out*vt));
    I(vr, gnd) <+ x_r - reference*io;
    I(vr, gnd) <+ c_ref*ddt(V(vr, gnd));
    I(vr, gnd) <+ c_ref1*ddt(V(vr, gnd) - tracking1*V(v1, gnd));
    I(vr, gnd) <+ c_ref2*ddt(V(vr, gnd) - tracking2*V(v2, gnd));

    // E CELLS
    // The E cell from k into j carries I_O exp((v_k - s_j)/(n U_T)), and the follower moves the source
    // node s_j by tracking times its state. The E+ drains are held, so their drain-source voltage falls
    // as the source node rises; the E- drains are the states themselves.
    s1 = tracking1*(V(v1, gnd) - dv1);
    s2 = tracking2*(V(v2, gnd) - dv2);
    e_in = gain_in*io*limexp((V(vg, gnd) - vg0 - s1)/ve - early_e*s1);
    e_r1 = gain_r1*io*limexp((V(vr, gnd) - s1)/ve - early_e*s1);
    e_21 = gain_21*io*limexp((V(v2, gnd) - dv2 - s1)/ve + early_e*(V(v1, gnd) - dv1 - s1));
    e_12 = gain_12*io*limexp((V(v1, gnd) - dv1 - s2)/ve - early_e*s2);
    e_r2 = gain_r2*io*limexp((V(vr, gnd) - s2)/ve + early_e*(V(v2, gnd) - dv2 - s2));

    // E+ MIRRORS
    // Each pfet mirror's diode node, in units of its slope factor times U_T, charges to the current
    // that it takes. lag is its time constant at the DC current, and it shortens as the current rises.
    m1 = mirror1*limexp(V(p1, gnd));
    m2 = mirror2*limexp(V(p2, gnd));
    I(p1, gnd) <+ m1 - (e_in + e_r1)/io - offset1;
    I(p1, gnd) <+ lag1*mirror1*ddt(V(p1, gnd));
    I(p2, gnd) <+ m2 - e_12/io - offset2;
    I(p2, gnd) <+ lag2*mirror2*ddt(V(p2, gnd));

    // NODE 1 (BP)
    // MIM and native gate, whose capacitance rises with the state
    I(v1, gnd) <+ c1*ddt(V(v1, gnd) + gate_share*gate_slope*(V(v1, gnd) - dv1)*(V(v1, gnd) - dv1)/2);
    I(v1, gnd) <+ -(io*m1 - e_21 - damping*io);
    I(v1, gnd) <+ g1*(V(v1, gnd) - dv1);

    // NODE 2 (LP)
    I(v2, gnd) <+ c2*ddt(V(v2, gnd) + gate_share*gate_slope*(V(v2, gnd) - dv2)*(V(v2, gnd) - dv2)/2);
    I(v2, gnd) <+ -(io*m2 - e_r2 - leak*io);
    I(v2, gnd) <+ g2*(V(v2, gnd) - dv2);

    I(v1, v2) <+ c12*ddt(V(v1, v2));

    // OUTPUTS
    // grounded TUs against the reference diode, BP half as wide, so every output has unity gain
    bp = reference*io/2*limexp(V(v1, gnd)/(n_out*vt));
    lp = reference*io*limexp(V(v2, gnd)/(n_out*vt));
    hp = x_in + 2*x_r - mirror_hp*(lp + bp);
    I(ibp, gnd) <+ bp*(1 + early*(V(ibp, gnd) - vout_dc));
    I(ilp, gnd) <+ lp*(1 + early*(V(ilp, gnd) - vout_dc));
    I(ihp, gnd) <+ hp*(1 + early*(V(ihp, gnd) - vout_dc));
  end
endmodule
