// Ledrion channel: behavioural model of the CSA and the CR-RC^5 shaper, for OpenVAF.
//
// Every state node inside is a deviation from the channel's operating point; the input idles at
// vin0, the CSA output c at vin0 plus its state, and the output at vout0. Each pole is one ddt()
// state on a private node of unit conductance, so that each line reads as the block's equation.
// The parameters come from block simulations of the transistor channel at the same corner
// (benches/channel_model.py), with Rf and the pole-zero zero then moved so that the DC
// transimpedance and the tail of a 100 fC pulse are the transistors'; the defaults are round
// figures of the 800 ns range at tt and stand in for nothing.
//
// Continuous-time constructs only: OpenVAF gives wrong results for cross, timer, transition,
// idtmod and absdelay.

`include "disciplines.vams"
`include "constants.vams"

module ledrion(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical e, x1, x2, c, y, a, s1, w1, s2, w2, p5, o;

    // CSA: an inverting amplifier of two poles around Cf || Rf, with its input capacitance
    parameter real a0 = 2000 from (0:inf);      // open-loop gain at DC
    parameter real tau1 = 1u from (0:inf);      // dominant pole of the open loop, s
    parameter real tau2 = 2n from (0:inf);      // second pole of the open loop (folding, mirror), s
    parameter real cin = 30p from [0:inf);      // input capacitance (the pair's gates), F
    parameter real cf = 1p from (0:inf);        // feedback capacitor, F
    parameter real rf = 700k from (0:inf);      // feedback MOS resistor over a 100 fC pulse, ohm
    // CR differentiator with its pole-zero copy, then the gain stage
    parameter real k_cr = 0.55;                 // DC gain of the CR stage and the gain stage
    parameter real tau_z = 700n from (0:inf);   // zero: the pole-zero copies' R times Cd, as rf, s
    parameter real tau_p = 150n from (0:inf);   // pole: Cd with Rd parallel to the copies, s
    parameter real tau_g = 40n from (0:inf);    // the gain stage's own pole, s
    // two Sallen-Key stages, each K / (1 + s tau0 / q + s^2 tau0^2)
    parameter real k_sk1 = 1;
    parameter real tau_sk1 = 200n from (0:inf);
    parameter real q_sk1 = 0.5 from (0:inf);
    parameter real k_sk2 = 1;
    parameter real tau_sk2 = 200n from (0:inf);
    parameter real q_sk2 = 0.5 from (0:inf);
    // R5 C5, the fifth pole, and the output buffer
    parameter real k_5 = 1;
    parameter real tau_5 = 100n from (0:inf);
    parameter real k_buf = 2;
    parameter real tau_buf = 50n from (0:inf);
    // operating point
    parameter real vin0 = 1.3;                  // input idle level, V
    parameter real vout0 = 1.36;                // output idle level, V
    // noise
    parameter real en_white = 1e-18 from [0:inf);   // CSA series white noise, V^2/Hz
    parameter real en_flicker = 1e-12 from [0:inf); // CSA series 1/f noise, V^2 at 1 Hz
    parameter real ileak = 100n from [0:inf);       // detector leakage, whose shot noise is 2 q I
    parameter real in_white = 0 from [0:inf);       // other parallel white noise at the input, A^2/Hz
    parameter real icr_white = 0 from [0:inf);      // shaper: white current into the CR node, scaled to V^2/Hz there at DC
    parameter real eg_white = 0 from [0:inf);       // shaper: white noise at the gain stage's input, V^2/Hz

    analog begin
        // the amplifier's error: input deviation plus its series noise
        I(e) <+ V(e) - (V(in, gnd) - vin0);
        I(e) <+ white_noise(en_white, "series_white");
        I(e) <+ flicker_noise(en_flicker, 1.0, "series_flicker");

        // open loop: tau1 dx1/dt = -a0 e - x1, tau2 dx2/dt = x1 - x2
        I(x1) <+ V(x1) + a0 * V(e) + ddt(tau1 * V(x1));
        I(x2) <+ V(x2) - V(x1) + ddt(tau2 * V(x2));

        // the CSA output drives Cf || Rf back to the input, about the input's idle level
        V(c, gnd) <+ vin0 + V(x2);
        I(in, c) <+ V(in, c) / rf + ddt(cf * V(in, c));
        I(in, gnd) <+ ddt(cin * V(in, gnd));
        I(gnd, in) <+ white_noise(2 * `P_Q * ileak, "leakage");
        I(gnd, in) <+ white_noise(in_white, "parallel");

        // CR stage: tau_p dy/dt + y = k_cr (x2 + tau_z dx2/dt), with the noise of its resistors
        I(y) <+ V(y) + ddt(tau_p * V(y)) - k_cr * (V(x2) + ddt(tau_z * V(x2)));
        I(y) <+ white_noise(icr_white, "cr_node");

        // gain stage: tau_g da/dt + a = y, with its own input noise
        I(a) <+ V(a) + ddt(tau_g * V(a)) - V(y);
        I(a) <+ white_noise(eg_white, "gain_stage");

        // Sallen-Key 1: tau ds/dt = w, tau dw/dt = k u - s - w / q
        I(s1) <+ ddt(tau_sk1 * V(s1)) - V(w1);
        I(w1) <+ ddt(tau_sk1 * V(w1)) - k_sk1 * V(a) + V(s1) + V(w1) / q_sk1;
        // Sallen-Key 2
        I(s2) <+ ddt(tau_sk2 * V(s2)) - V(w2);
        I(w2) <+ ddt(tau_sk2 * V(w2)) - k_sk2 * V(s1) + V(s2) + V(w2) / q_sk2;

        // fifth pole, R5 C5: tau_5 dp/dt + p = k_5 s2
        I(p5) <+ V(p5) + ddt(tau_5 * V(p5)) - k_5 * V(s2);
        // buffer: tau_buf do/dt + o = k_buf p
        I(o) <+ V(o) + ddt(tau_buf * V(o)) - k_buf * V(p5);

        V(out, gnd) <+ vout0 + V(o);
    end
endmodule
